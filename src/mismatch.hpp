// ==============================================================================
// mismatch.hpp    Seeded threshold draws and the mismatch run's summary
// ==============================================================================

#pragma once

#include "table.hpp"

#include <cstdint>
#include <string>
#include <vector>

// splitmix64 integers and Box-Muller pairs, so that a seed gives the same
// sequence on every machine
class Gaussian {
public:
    explicit Gaussian(std::uint64_t seed) : state_(seed) {}

    std::uint64_t next_integer();
    double        next_uniform();  // open interval (0, 1)
    double        next();          // zero mean, unit sigma

private:
    std::uint64_t state_;
    double        spare_     = 0;
    bool          has_spare_ = false;
};

struct DrawSettings {
    std::uint64_t            seed = 0;
    double                   sigma_one_fin = 10e-3;  // V
    std::vector<std::string> cells;                  // subcircuits whose devices are drawn
};

struct DrawResult {
    std::string text;     // the netlist with delvtrand on every drawn device
    int         devices = 0;
};

// Every device of the named subcircuits gets delvtrand = sigma_one_fin /
// sqrt(nfin nf) times the next draw, in the order of the netlist.
DrawResult draw_netlist(const std::string& netlist, const DrawSettings& settings);

struct MonteCarloFigures {
    int    runs = 0;
    double mismatch_worst = 0;  // %
    double mismatch_mean  = 0;
    double mismatch_sigma = 0;
    double worst_seed     = 0;
    double signed_mean    = 0;  // %, (iup - idn) over their mean at the window centre
    double signed_sigma   = 0;
    double icp_mean       = 0;  // uA
    double icp_sigma      = 0;
    double casc_up_least  = 0;  // mV
    double casc_dn_least  = 0;
    double boost_up_least = 0;
    double boost_dn_least = 0;
    double margin_least   = 0;
    double margin_seed    = 0;
};

// One row a seed: seed, mismatch_pct, iup_ua, idn_ua, icp_ua and the four
// headroom margins. Exactly runs rows, each seed once.
MonteCarloFigures summarise_runs(const Table& table, int runs);
