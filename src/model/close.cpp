// ==============================================================================
// close.cpp    Settling from the controller's close and ratio change
// ==============================================================================

#include "close.hpp"

#include "figures.hpp"
#include "gain.hpp"
#include "step.hpp"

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
constexpr double millivolts     = 1e3;

int ratio_option(const Arguments& arguments, const std::string& name)
{
    int ratio = arguments.whole(name, 10, 18);
    if (ratio % 2)
        throw UsageError(name + " must be 10, 12, 14, 16 or 18");
    return ratio;
}

void read_offsets(const Arguments& arguments, LoopParameters& parameters)
{
    parameters.release_step   = arguments.number("--release-step-ps", 0) / picoseconds;
    parameters.settled_offset = arguments.number("--settled-offset-ps", 0) / picoseconds;
    parameters.preset_step    = arguments.number("--preset-step-mv", 0) / millivolts;
}

// Runs from reset until the controller closes the loop at the ratio code with
// the given band, and returns the time of the close.
double run_to_close(System& system, int code, int band, double release)
{
    auto closed = [&] {
        const Controls& controls = system.outputs().controls;
        return !controls.pd && !controls.restart;
    };
    if (!system.run_until(closed, release + close_periods * system.reference_period()))
        throw MeasureError("the controller did not close within "
                           + std::to_string(close_periods) + " reference periods of reset");
    const Controls& at_close = system.outputs().controls;
    if (at_close.band != band || at_close.ratio != code)
        throw MeasureError("the controller closed with band " + std::to_string(at_close.band)
                           + " and ratio code " + std::to_string(at_close.ratio) + ", not band "
                           + std::to_string(band) + " and code " + std::to_string(code));
    return system.time();
}

// Phase errors after start, of counts at the given N where one is given
std::vector<double> errors_after(const System& system, double start, int ratio = 0)
{
    std::vector<double> errors;
    for (const PhaseError& error : system.loop().errors())
        if (error.own > start && (ratio == 0 || error.ratio == ratio))
            errors.push_back(error.error);
    return errors;
}

// Start error, lock and the errors asked for, with each missing figure named
// on stderr. Returns whether every figure was printed.
bool report_settling(Report& report, std::ostream& err, const std::vector<double>& errors,
                     const Relock& found, int cycles, const std::string& span)
{
    bool complete = true;
    if (!errors.empty()) {
        report.figure("first_error_ps", errors.front() * picoseconds);
        report.figure("start_error_ps", std::fabs(errors.front()) * picoseconds);
    } else {
        err << "pelmodel: no phase error" << span << "\n";
        complete = false;
    }
    if (found.settled) {
        report.figure("lock_ns", *found.settled * 1e9);
        report.figure("lock_overshoots", overshoots(errors, lock_tolerance));
    } else {
        err << "pelmodel: the phase error did not stay within " << lock_tolerance * picoseconds
            << " ps for " << settled_errors << " errors" << span << "\n";
        complete = false;
    }
    if (found.lock_flag) {
        report.figure("lock_flag_ns", *found.lock_flag * 1e9);
    } else {
        err << "pelmodel: lock is not flagged" << span << "\n";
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
    return complete;
}

}  // namespace

const std::set<std::string> close_options = {
    "--ratio", "--band", "--cycles", "--release-step-ps", "--settled-offset-ps", "--preset-step-mv",
};

const std::set<std::string> switch_options = {
    "--from-ratio", "--from-band", "--ratio", "--band", "--cycles", "--preset-period-pct",
    "--release-step-ps", "--settled-offset-ps", "--preset-step-mv",
};

// ==============================================================================
// Close
// ==============================================================================

int run_close(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    std::clock_t cpu_start = std::clock();
    int ratio  = ratio_option(arguments, "--ratio");
    int band   = arguments.whole("--band", 0, model_bands - 1);
    int cycles = arguments.whole("--cycles", 1, settle_periods / 2, default_cycles);
    ModelSetup setup = load_setup(arguments, false, band);
    read_offsets(arguments, setup.parameters);
    LockPoint point = lock_point(setup.line, setup.pump, setup.parameters, band, ratio);

    // ---- Start from a valid band entry ------------------------------------------
    int code = (ratio - 10) / 2;
    System system(setup.line, setup.pump, setup.parameters);
    double period  = system.reference_period();
    double release = start_up(system, code, false, band);
    double close   = run_to_close(system, code, band, release);
    double vctrl_close = system.loop().vctrl();

    // ---- Settling ---------------------------------------------------------------
    auto settled = [&] {
        return errors_after(system, close).size() >= static_cast<std::size_t>(cycles)
            && measure_relock(system, close).time();
    };
    system.run_until(settled, close + settle_periods * period);

    // ---- Report -----------------------------------------------------------------
    Report report(out);
    report.figure("close_ns", (close - release) * 1e9);
    report.figure("vctrl_close_v", vctrl_close);
    report.figure("vctrl_lock_v", point.vctrl);
    bool complete = report_settling(report, err, errors_after(system, close),
                                    measure_relock(system, close), cycles,
                                    " within " + std::to_string(settle_periods)
                                        + " reference periods of the close");
    report.figure("events", system.events());
    report.figure("cpu_s", double(std::clock() - cpu_start) / CLOCKS_PER_SEC);
    return complete ? 0 : 1;
}

// ==============================================================================
// Ratio change
// ==============================================================================

int run_switch(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    std::clock_t cpu_start = std::clock();
    int from_ratio = ratio_option(arguments, "--from-ratio");
    int from_band  = arguments.whole("--from-band", 0, model_bands - 1);
    int ratio      = ratio_option(arguments, "--ratio");
    int band       = arguments.whole("--band", 0, model_bands - 1);
    int cycles     = arguments.whole("--cycles", 1, settle_periods / 2, default_cycles);
    if (from_ratio == ratio)
        throw UsageError("--from-ratio and --ratio must differ");
    ModelSetup setup = load_setup(arguments, false, std::vector<int>{from_band, band});
    read_offsets(arguments, setup.parameters);
    const LoopParameters& parameters = setup.parameters;
    LockPoint from_point = lock_point(setup.line, setup.pump, parameters, from_band, from_ratio);
    LockPoint point      = lock_point(setup.line, setup.pump, parameters, band, ratio);

    // A vmid P% off lock is a preset level where the band's period is
    // (1 + P/100) times its period at lock
    double preset_level = parameters.vdd / 2;
    if (arguments.has("--preset-period-pct")) {
        double percent = arguments.number("--preset-period-pct");
        if (!(percent > -100))
            throw UsageError("--preset-period-pct must lie above -100");
        double period = (1 + percent / 100) / (parameters.reference_hz * ratio);
        auto level = vctrl_for_period(setup.line, band, period, point.vctrl);
        if (!level)
            throw MeasureError("band " + std::to_string(band) + " has no vctrl where its period is "
                               + format_number(1 + percent / 100) + " times that at lock");
        preset_level = *level;
    }

    // ---- Lock at the first ratio ------------------------------------------------
    int from_code = (from_ratio - 10) / 2;
    int code      = (ratio - 10) / 2;
    System system(setup.line, setup.pump, parameters);
    double period  = system.reference_period();
    double release = start_up(system, from_code, false, {{from_code, from_band}, {code, band}});
    double close   = run_to_close(system, from_code, from_band, release);
    auto locked = [&] { return measure_relock(system, close).time().has_value(); };
    if (!system.run_until(locked, close + settle_periods * period))
        throw MeasureError("the loop did not lock at N = " + std::to_string(from_ratio)
                           + " within " + std::to_string(settle_periods)
                           + " reference periods of the close: "
                           + measure_relock(system, close).note);

    // ---- Ratio write ------------------------------------------------------------
    system.loop().set_preset_level(preset_level);
    system.clear_records();
    double written = system.write(registers::ratio, code);
    auto settled = [&] {
        return errors_after(system, written, ratio).size() >= static_cast<std::size_t>(cycles)
            && measure_relock(system, written).time();
    };
    system.run_until(settled, written + settle_periods * period);

    // ---- Report -----------------------------------------------------------------
    Report report(out);
    bool complete = true;
    std::string span = " within " + std::to_string(settle_periods)
                     + " reference periods of the write";
    const std::optional<PresetRelease>& preset = system.loop().preset_release();
    if (preset && preset->time > written) {
        report.figure("vctrl_preset_v", preset->vctrl);
    } else {
        err << "pelmodel: preset did not fall" << span << "\n";
        complete = false;
    }
    report.figure("vctrl_from_lock_v", from_point.vctrl);
    report.figure("vctrl_lock_v", point.vctrl);
    std::vector<double> old_errors = errors_after(system, written, from_ratio);
    if (!old_errors.empty()) {
        report.figure("from_last_error_ps", old_errors.back() * picoseconds);
    } else {
        err << "pelmodel: no count at N = " << from_ratio << " ended after the write\n";
        complete = false;
    }
    complete = report_settling(report, err, errors_after(system, written, ratio),
                               measure_relock(system, written), cycles, span)
            && complete;
    report.figure("events", system.events());
    report.figure("cpu_s", double(std::clock() - cpu_start) / CLOCKS_PER_SEC);
    return complete ? 0 : 1;
}
