// ==============================================================================
// figures.cpp    Relock, cold start and bandwidth with the controller
// ==============================================================================

#include "figures.hpp"

#include "gain.hpp"

#include <ctime>

namespace {

constexpr int    reset_periods  = 4;
constexpr double coldstart_span = 5e-6;    // s simulated after reset
constexpr double calibrate_span = 12e-6;   // s for a calibrate-all to lock
constexpr double hold_span      = 400e-9;  // s of lock before the first change
constexpr double relock_span    = 600e-9;  // s simulated after each change

std::string ratio_name(int code)
{
    return "n" + std::to_string(ratio_of_code(code));
}

}  // namespace

double start_up(System& system, int ratio_code, bool calibrate, std::optional<int> band)
{
    std::vector<std::pair<int, int>> entries;
    if (band)
        entries.emplace_back(ratio_code, *band);
    return start_up(system, ratio_code, calibrate, entries);
}

double start_up(System& system, int ratio_code, bool calibrate,
                const std::vector<std::pair<int, int>>& band_entries)
{
    double release = system.reset(reset_periods);
    for (const auto& [code, band] : band_entries)
        system.write(registers::band0 + code, registers::band_valid | band);
    system.write(registers::ratio, ratio_code);
    system.write(registers::control, registers::enable | (calibrate ? registers::calibrate : 0));
    return release;
}

// ==============================================================================
// Band search
// ==============================================================================
// Each ratio's cold start runs as in figures until restart has risen again
// after the search and the searched code has left on the falling edge, and
// stops at the next rising edge, a cycle before restart is released and
// preset falls. The line table may then hold vdd/2 alone in every band.

int run_bands(const Arguments& arguments, std::ostream& out, std::ostream&)
{
    std::clock_t cpu_start = std::clock();
    ModelSetup setup = load_setup(arguments, true);
    Report report(out);
    long events = 0;

    for (int code = 0; code < ratio_codes; ++code) {
        System system(setup.line, setup.pump, setup.parameters);
        double release = start_up(system, code, false);
        bool searching = false;
        int  loading   = 0;
        bool loaded = system.run_until([&] {
            const ControllerOutputs& outputs = system.outputs();
            if (outputs.error)
                return true;
            if (!outputs.controls.pd && !outputs.controls.restart)
                searching = true;
            if (searching && outputs.controls.restart)
                ++loading;
            return loading == 2;
        }, release + coldstart_span);
        events += system.events();

        std::string at = "the band search at N = " + std::to_string(ratio_of_code(code));
        if (system.outputs().error)
            throw MeasureError(at + " failed, with the controller's error flag set");
        if (!loaded)
            throw MeasureError(at + " did not end in " + format_number(coldstart_span * 1e6)
                               + " us");
        report.figure("band_searched_" + ratio_name(code), system.outputs().controls.band);
        report.figure("search_end_us_" + ratio_name(code), (system.time() - release) * 1e6);
    }
    report.figure("events", events);
    report.figure("cpu_s", double(std::clock() - cpu_start) / CLOCKS_PER_SEC);
    return 0;
}

// ==============================================================================
// Figures
// ==============================================================================

int run_figures(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    std::clock_t cpu_start = std::clock();
    ModelSetup setup = load_setup(arguments, true);
    Report report(out);
    long events = 0;
    bool complete = true;

    // ---- Cold start at each ratio ----------------------------------------------
    std::vector<double> coldstart;
    for (int code = 0; code < ratio_codes; ++code) {
        System system(setup.line, setup.pump, setup.parameters);
        double release = start_up(system, code, false);
        system.run_until(release + coldstart_span);
        Relock found = measure_relock(system, release);
        events += system.events();
        if (!found.time()) {
            err << "pelmodel: cold start at N = " << ratio_of_code(code) << " did not lock in "
                << coldstart_span * 1e6 << " us: " << found.note << "\n";
            complete = false;
            continue;
        }
        coldstart.push_back(*found.time());
        report.figure("coldstart_us_" + ratio_name(code), *found.time() * 1e6);
    }

    // ---- Calibrate-all, then every ratio change ---------------------------------
    System system(setup.line, setup.pump, setup.parameters);
    double release = start_up(system, 0, true);
    if (!system.run_until([&] { return system.outputs().lock; }, release + calibrate_span))
        throw MeasureError("calibrate-all did not end in lock within "
                           + format_number(calibrate_span * 1e6) + " us");
    system.run_until(system.time() + hold_span);

    std::vector<double> relock, clock_off, shortest_clock;
    for (const auto& change : ratio_changes()) {
        system.clear_records();
        double written = system.write(registers::ratio, change.second);
        system.run_until(written + relock_span);
        Relock found = measure_relock(system, written);
        std::string name = "relock_ns_" + ratio_name(change.first) + "_" + ratio_name(change.second);

        // The gate must close after the write and open again before the end
        const GatedClock& gated = system.loop().gated_clock();
        if (gated.closed >= written && gated.opened > gated.closed && gated.open) {
            clock_off.push_back(gated.opened - written);
            shortest_clock.push_back(gated.shortest_period);
        } else {
            err << "pelmodel: change from N = " << ratio_of_code(change.first) << " to "
                << ratio_of_code(change.second) << " gave no clock-off time, the gate "
                << (gated.closed >= written ? "did not open again" : "never closed") << "\n";
            complete = false;
        }
        if (!found.time()) {
            err << "pelmodel: change from N = " << ratio_of_code(change.first) << " to "
                << ratio_of_code(change.second) << " did not relock in "
                << relock_span * 1e9 << " ns: " << found.note << "\n";
            complete = false;
            continue;
        }
        relock.push_back(*found.time());
        report.figure(name, *found.time() * 1e9);
    }

    // ---- Bands and bandwidth ------------------------------------------------------
    std::vector<double> bandwidth;
    for (int code = 0; code < ratio_codes; ++code) {
        int entry = system.read(registers::band0 + code);
        if (!(entry & registers::band_valid))
            throw MeasureError("BAND" + std::to_string(code) + " holds no valid code after calibrate-all");
        int band = entry & registers::band_code;
        LockPoint point = lock_point(setup.line, setup.pump, setup.parameters, band,
                                     ratio_of_code(code));
        bandwidth.push_back(point.bandwidth);
        report.figure("band_" + ratio_name(code), band);
        report.figure("vctrl_lock_v_" + ratio_name(code), point.vctrl);
        report.figure("gain_" + ratio_name(code), point.gain);
        report.figure("carry_" + ratio_name(code), point.carry);
        report.figure("bw_mhz_" + ratio_name(code), point.bandwidth / 1e6);
    }
    events += system.events();

    if (complete) {
        report.figure("relock_ns", relock[index_of_largest(relock)] * 1e9);
        report.figure("coldstart_us", coldstart[index_of_largest(coldstart)] * 1e6);
        report.figure("clock_off_ns", clock_off[index_of_largest(clock_off)] * 1e9);
        report.figure("shortest_clk_out_ps", shortest_clock[index_of_smallest(shortest_clock)] * 1e12);
    }
    report.figure("bw_min_mhz", bandwidth[index_of_smallest(bandwidth)] / 1e6);
    report.figure("bw_max_mhz", bandwidth[index_of_largest(bandwidth)] / 1e6);
    report.figure("events", events);
    report.figure("cpu_s", double(std::clock() - cpu_start) / CLOCKS_PER_SEC);
    return complete ? 0 : 1;
}
