// ==============================================================================
// close.cpp    Settling from the controller's close
// ==============================================================================

#include "close.hpp"

#include "figures.hpp"
#include "gain.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>

namespace {

// The run after the close stays short of the controller's lock timeout of 250
// cycles, so that a loop that does not settle is reported, not searched again.
constexpr int    close_periods  = 400;  // reference periods from reset to the close
constexpr int    settle_periods = 200;  // reference periods simulated after the close
constexpr int    default_cycles = 20;
constexpr double picoseconds    = 1e12;

// Phase errors of the own edges that follow the close
std::vector<double> errors_after(const System& system, double close)
{
    std::vector<double> errors;
    for (const PhaseError& error : system.loop().errors())
        if (error.own > close)
            errors.push_back(error.error);
    return errors;
}

}  // namespace

int run_close(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    std::clock_t cpu_start = std::clock();
    int ratio  = arguments.whole("--ratio", 10, 18);
    int band   = arguments.whole("--band", 0, model_bands - 1);
    int cycles = arguments.whole("--cycles", 1, settle_periods / 2, default_cycles);
    if (ratio % 2)
        throw UsageError("--ratio must be 10, 12, 14, 16 or 18");
    ModelSetup setup = load_setup(arguments, false, band);
    LockPoint point = lock_point(setup.line, setup.pump, setup.parameters, band, ratio);

    // ---- Start from a valid band entry ------------------------------------------
    int code = (ratio - 10) / 2;
    System system(setup.line, setup.pump, setup.parameters);
    double period  = system.reference_period();
    double release = start_up(system, code, false, band);
    auto closed = [&] {
        const Controls& controls = system.outputs().controls;
        return !controls.pd && !controls.restart;
    };
    if (!system.run_until(closed, release + close_periods * period))
        throw MeasureError("the controller did not close within "
                           + std::to_string(close_periods) + " reference periods of reset");
    const Controls& at_close = system.outputs().controls;
    if (at_close.band != band || at_close.ratio != code)
        throw MeasureError("the controller closed with band " + std::to_string(at_close.band)
                           + " and ratio code " + std::to_string(at_close.ratio) + ", not band "
                           + std::to_string(band) + " and code " + std::to_string(code));
    double close       = system.time();
    double vctrl_close = system.loop().vctrl();

    // ---- Settling ---------------------------------------------------------------
    auto settled = [&] {
        return errors_after(system, close).size() >= static_cast<std::size_t>(cycles)
            && measure_relock(system, close).time();
    };
    system.run_until(settled, close + settle_periods * period);
    std::vector<double> errors = errors_after(system, close);
    Relock found = measure_relock(system, close);

    // ---- Report -----------------------------------------------------------------
    Report report(out);
    bool complete = true;
    std::string span = " within " + std::to_string(settle_periods)
                     + " reference periods of the close";
    report.figure("close_ns", (close - release) * 1e9);
    report.figure("vctrl_close_v", vctrl_close);
    report.figure("vctrl_lock_v", point.vctrl);
    if (!errors.empty()) {
        report.figure("first_error_ps", errors.front() * picoseconds);
        report.figure("start_error_ps", std::fabs(errors.front()) * picoseconds);
    } else {
        err << "pelmodel: no phase error" << span << "\n";
        complete = false;
    }
    if (found.settled) {
        report.figure("lock_ns", *found.settled * 1e9);
    } else {
        err << "pelmodel: the phase error did not stay within " << lock_tolerance * picoseconds
            << " ps for " << settled_errors << " errors" << span << "\n";
        complete = false;
    }
    if (found.lock_flag) {
        report.figure("lock_flag_ns", *found.lock_flag * 1e9);
    } else {
        err << "pelmodel: lock is not flagged at the end of " << settle_periods
            << " reference periods after the close\n";
        complete = false;
    }
    std::size_t shown = std::min(errors.size(), static_cast<std::size_t>(cycles));
    for (std::size_t cycle = 0; cycle < shown; ++cycle)
        report.figure("error_ps_" + std::to_string(cycle + 1), errors[cycle] * picoseconds);
    if (!errors.empty() && shown < static_cast<std::size_t>(cycles)) {
        err << "pelmodel: only " << shown << " phase errors" << span << ", " << cycles
            << " asked for\n";
        complete = false;
    }
    report.figure("events", system.events());
    report.figure("cpu_s", double(std::clock() - cpu_start) / CLOCKS_PER_SEC);
    return complete ? 0 : 1;
}
