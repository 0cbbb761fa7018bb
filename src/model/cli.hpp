// ==============================================================================
// cli.hpp    Command line of pelmodel
// ==============================================================================

#pragma once

#include "analog.hpp"

#include <functional>
#include <map>
#include <ostream>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

// Raised for a wrong command line
class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Arguments {
    std::string                        command;
    std::map<std::string, std::string> options;

    bool        has(const std::string& name) const { return options.count(name) > 0; }
    std::string text(const std::string& name) const;
    double      number(const std::string& name) const;
    double      number(const std::string& name, double fallback) const;
    int         whole(const std::string& name, int low, int high) const;
    int         whole(const std::string& name, int low, int high, int fallback) const;
};

// Prints name = number, and refuses a value that is not finite
class Report {
public:
    Report(std::ostream& out) : out_(out) {}
    void figure(const std::string& name, double value);

private:
    std::ostream& out_;
};

// Tables and scalars shared by the simulating commands
struct ModelSetup {
    LineModel      line;
    PumpModel      pump;
    LoopParameters parameters;
};

extern const std::set<std::string> setup_options;
ModelSetup load_setup(const Arguments& arguments, bool need_bias_start, int only_band = -1);
ModelSetup load_setup(const Arguments& arguments, bool need_bias_start,
                      const std::vector<int>& only_bands);

// Commands that need the Verilated controller are handed in by the
// program's main, so that the known-answer tests link without it.
struct Command {
    std::set<std::string> options;
    std::function<int(const Arguments&, std::ostream&, std::ostream&)> run;
};

// Returns the exit status: 0, 1 when a run completed with failed checks, or 2 on
// any error.
int run_pelmodel(int argc, const char* const* argv, std::ostream& out, std::ostream& err,
                 const std::map<std::string, Command>& controller_commands = {});
