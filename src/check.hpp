// ==============================================================================
// check.hpp    Pass and fail counting for the known-answer tests
// ==============================================================================

#pragma once

#include "table.hpp"

#include <map>
#include <string>
#include <vector>

class Check {
public:
    Check(const std::string& cases, const std::string& work);

    void near(const char* name, double actual, double expected, double tolerance);
    void equal(const char* name, long actual, long expected);
    void truth(const char* name, bool condition);

    // Passes when action throws a MeasureError whose message holds fragment
    template <typename Action>
    void fails(const char* name, Action action, const char* fragment)
    {
        try {
            action();
        } catch (const MeasureError& error) {
            failure_message(name, error.what(), fragment);
            return;
        }
        record(name, false, "no error raised");
    }

    std::string case_path(const std::string& file) const;
    std::string work_path(const std::string& file) const;

    int passed() const { return passed_; }
    int failed() const { return failed_; }

private:
    void record(const char* name, bool good, const std::string& detail);
    void failure_message(const char* name, const std::string& message,
                         const char* fragment);

    std::string cases_;
    std::string work_;
    int         passed_ = 0;
    int         failed_ = 0;
};

// ---- Command runs ------------------------------------------------------------

struct Outcome {
    int                           status = 0;
    std::string                   out;
    std::string                   err;
    std::map<std::string, double> figures;
    bool                          well_formed = true;  // every stdout line is name = number
};

Outcome run_command(const std::vector<std::string>& words);
