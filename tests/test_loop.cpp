// ==============================================================================
// test_loop.cpp    Tests of lock, static phase error, jitter and window
// ==============================================================================

#include "check.hpp"
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>

namespace {

constexpr double vdd         = 0.7;
constexpr int    ratio       = 10;
constexpr double ref_period  = 4e-9;
constexpr double first_ref   = 2e-9;
constexpr int    ref_edges   = 25;
constexpr double mux_delay   = 3e-12;
constexpr double clk_out_delay = 30e-12;
constexpr double edge_time   = 20e-12;
constexpr double stop_time   = 100e-9;
constexpr double ps          = 1e-12;

// ---- Piecewise-linear signals ------------------------------------------------

struct Pwl {
    std::vector<double> times;
    std::vector<double> values;

    void point(double time, double value)
    {
        times.push_back(time);
        values.push_back(value);
    }

    double at(double time) const
    {
        if (time <= times.front())
            return values.front();
        if (time >= times.back())
            return values.back();
        std::size_t upper = std::upper_bound(times.begin(), times.end(), time) - times.begin();
        double fraction = (time - times[upper - 1]) / (times[upper] - times[upper - 1]);
        return values[upper - 1] + fraction * (values[upper] - values[upper - 1]);
    }
};

// Logic signal from its crossing times, each edge a ramp centred on vdd/2
Pwl logic(std::vector<double> rises, std::vector<double> falls)
{
    std::vector<std::pair<double, double>> edges;
    for (double time : rises)
        edges.emplace_back(time, vdd);
    for (double time : falls)
        edges.emplace_back(time, 0.0);
    std::sort(edges.begin(), edges.end());

    Pwl signal;
    double level = edges.empty() || edges.front().second > 0 ? 0.0 : vdd;
    signal.point(0, level);
    for (const auto& edge : edges) {
        signal.point(edge.first - edge_time / 2, level);
        level = edge.second;
        signal.point(edge.first + edge_time / 2, level);
    }
    signal.point(stop_time, level);
    return signal;
}

Pwl constant(double value)
{
    Pwl signal;
    signal.point(0, value);
    signal.point(stop_time, value);
    return signal;
}

// ---- Synthetic loop ----------------------------------------------------------

double reference_edge(int k)
{
    return first_ref + k * ref_period;
}

struct Scenario {
    std::function<double(int)> phase_error = [](int k) { return 40 * ps * std::pow(0.7, k); };

    // Offsets of the nine free-running periods from 400 ps, so the injected
    // period is 395 ps. P0 and P1 trade 2 ps in alternate cycles.
    std::vector<double> offsets{3, -2, 1, 0, 2, -1, -3, 4, 1};

    // Window of reference cycles 17 to 24, the settled span
    std::vector<double> widths{150, 150, 140, 150, 165, 150, 150, 150};
    std::vector<double> centres{0, 2, -3, 0, 10, 0, 0, -4};

    std::vector<int> disturbed;  // cycles whose periods 3 and 4 trade 20 ps
    int    pinched_cycle  = -1;  // clk_out edge 5 of this cycle comes 10 ps late
    int    dropped_cycle  = -1;  // an output edge removed from this cycle
    int    extra_cycle    = -1;  // an output edge added to this cycle
    int    missed_cycle   = -1;  // no line edge in this window
    double hit_dip        = 20e-9;
    double hit_dip_level  = 0.1;
    bool   reference_dead = false;
    bool   drop_hit       = false;
};

Table build(const Scenario& scenario)
{
    std::vector<double> ref_rises, ref_falls, fb_rises, fb_falls;
    std::vector<double> mx_rises, mx_falls, lo_rises, lo_falls, win_rises, win_falls;
    std::vector<double> out_rises, out_falls;

    for (int k = 0; k < ref_edges; ++k) {
        double reference = reference_edge(k);
        ref_rises.push_back(reference);
        ref_falls.push_back(reference + ref_period / 2);

        double feedback = reference + scenario.phase_error(k);
        fb_rises.push_back(feedback);
        fb_falls.push_back(feedback + 100 * ps);

        // Output periods of this cycle, starting at the injected edge
        std::vector<double> periods;
        double used = 0;
        for (int j = 0; j < ratio - 1; ++j) {
            double swing = j == 0 ? 2 : j == 1 ? -2 : 0;
            double trade = 0;
            if (std::count(scenario.disturbed.begin(), scenario.disturbed.end(), k))
                trade = j == 3 ? 20 : j == 4 ? -20 : 0;
            double period = (400 + scenario.offsets[j] + trade + (k % 2 ? swing : -swing)) * ps;
            periods.push_back(period);
            used += period;
        }
        periods.push_back(ref_period - used);

        double edge = reference + mux_delay;
        for (int j = 0; j < ratio; ++j) {
            bool dropped = k == scenario.dropped_cycle && j == 4;
            if (!dropped) {
                mx_rises.push_back(edge);
                mx_falls.push_back(edge + (150 + 10 * j) * ps);
                double pinch = k == scenario.pinched_cycle && j == 5 ? 10 * ps : 0;
                out_rises.push_back(edge + clk_out_delay + pinch);
                out_falls.push_back(edge + clk_out_delay + (150 + 10 * j) * ps);
            }
            if (k == scenario.extra_cycle && j == 4) {
                mx_rises.push_back(edge + 250 * ps);
                mx_falls.push_back(edge + 300 * ps);
            }
            if (j > 0) {
                lo_rises.push_back(edge - 2 * ps);
                lo_falls.push_back(edge + 198 * ps);
            }
            edge += periods[j];
        }

        // Own edge 6 ps after the injected one, window about it
        double own = reference + mux_delay + 6 * ps;
        if (k != scenario.missed_cycle) {
            lo_rises.push_back(own);
            lo_falls.push_back(own + 200 * ps);
        }
        int settled = k - (ref_edges - 8);
        double width  = settled >= 0 ? scenario.widths[settled] * ps : 150 * ps;
        double centre = settled >= 0 ? scenario.centres[settled] * ps : 0.0;
        if (k == ref_edges - 9)
            width = 300 * ps;
        win_rises.push_back(own + centre - width / 2);
        win_falls.push_back(own + centre + width / 2);
    }

    // Supply current 20 mA early, 5 mA from 41 ns with a 1 ns, 10 mA
    // triangle at 80 ns
    Pwl ivdd;
    ivdd.point(0, 20e-3);
    ivdd.point(40e-9, 20e-3);
    ivdd.point(41e-9, 5e-3);
    ivdd.point(80e-9, 5e-3);
    ivdd.point(80.5e-9, 15e-3);
    ivdd.point(81e-9, 5e-3);
    ivdd.point(stop_time, 5e-3);

    // Pump reference current 10 uA on average over the first nanosecond and
    // 12 uA over the settled span
    Pwl icp;
    icp.point(0, 8e-6);
    icp.point(1e-9, 12e-6);
    icp.point(2e-9, 10e-6);
    icp.point(60e-9, 10e-6);
    icp.point(61e-9, 12e-6);
    icp.point(stop_time, 12e-6);

    // vctrl 0.40 V early and 0.35 V from 62 ns, inside the settled span
    Pwl vctrl;
    vctrl.point(0, 0.40);
    vctrl.point(61e-9, 0.40);
    vctrl.point(62e-9, 0.35);
    vctrl.point(stop_time, 0.35);

    Pwl hit;
    hit.point(0, vdd);
    hit.point(scenario.hit_dip - 100 * ps, vdd);
    hit.point(scenario.hit_dip, scenario.hit_dip_level);
    hit.point(scenario.hit_dip + 100 * ps, vdd);
    hit.point(stop_time, vdd);

    std::vector<std::pair<std::string, Pwl>> signals = {
        {"mx", logic(mx_rises, mx_falls)},
        {"clk_out", logic(out_rises, out_falls)},
        {"refpd", scenario.reference_dead ? constant(0) : logic(ref_rises, ref_falls)},
        {"fb", logic(fb_rises, fb_falls)},
        {"win", logic(win_rises, win_falls)},
        {"lo", logic(lo_rises, lo_falls)},
        {"ivdd", ivdd},
        {"icp", icp},
        {"vctrl", vctrl},
    };
    if (!scenario.drop_hit)
        signals.emplace_back("hit", hit);

    // Sampling at every corner of every signal keeps the interpolation exact
    std::vector<double> grid;
    for (const auto& signal : signals)
        grid.insert(grid.end(), signal.second.times.begin(), signal.second.times.end());
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end(),
                           [](double a, double b) { return b - a < 1e-16; }),
               grid.end());

    Table table;
    table.names.push_back("time");
    table.columns.push_back(grid);
    for (const auto& signal : signals) {
        table.names.push_back(signal.first);
        std::vector<double> values;
        for (double time : grid)
            values.push_back(signal.second.at(time));
        table.columns.push_back(values);
    }
    return table;
}

LoopSettings settings(double close_time = 1e-9)
{
    LoopSettings result;
    result.ratio      = ratio;
    result.vdd        = vdd;
    result.close_time = close_time;
    return result;
}

}  // namespace

void test_loop(Check& check)
{
    // ---- Settling by 0.7 a cycle from 40 ps -----------------------------------
    Scenario nominal;
    LoopFigures loop = measure_loop(build(nominal), settings());
    check.equal("cycles", loop.errors.size(), 25);
    check.near("start error", loop.start_error / ps, 40, 1e-6);
    check.near("second error late", loop.errors[1].error / ps, 28, 1e-6);
    check.near("error paired with its reference", loop.errors[3].reference_time,
               reference_edge(3), 1e-15);
    check.truth("locked", loop.lock_time.has_value());
    check.near("lock time", loop.lock_time.value_or(0) / 1e-9, 24, 1e-6);

    // ---- A phase step after lock, read apart ------------------------------------
    // Errors settle as in the nominal run, and the reference then comes 30 ps
    // early at edge 20. The figures read the run up to 1 ns before that edge,
    // while the errors run to the end.
    Scenario stepped;
    stepped.phase_error = [](int k) {
        return k < 20 ? 40 * ps * std::pow(0.7, k) : 30 * ps * std::pow(0.5, k - 20); };
    Table stepped_run = build(stepped);
    LoopSettings before_step = settings();
    before_step.until = reference_edge(20) - 1e-9;
    LoopFigures until = measure_loop(stepped_run, before_step);
    check.truth("step unread: not locked", !measure_loop(stepped_run, settings()).lock_time);
    check.near("step read apart: lock time", until.lock_time.value_or(0) / 1e-9, 24, 1e-6);
    check.equal("step read apart: cycles", until.errors.size(), 20);
    std::vector<PhaseError> all = phase_errors(stepped_run, before_step);
    check.equal("step errors over the whole run", all.size(), 25);
    check.near("step first error", all[20].error / ps, 30, 1e-6);
    check.near("step second error", all[21].error / ps, 15, 1e-6);
    before_step.until = 0.5e-9;
    check.fails("nothing before until", [&] { measure_loop(stepped_run, before_step); }, "no part of the run");

    // ---- Periods, static phase error and jitter -------------------------------
    check.truth("count ok", loop.count_ok);
    check.equal("periods min", loop.periods_min, 10);
    check.equal("periods max", loop.periods_max, 10);
    check.near("spe signed", loop.spe_signed.value_or(0) / ps, -50.0 / 9, 1e-6);
    check.near("dj pp", loop.dj_pp.value_or(0) / ps, 9, 1e-6);
    check.near("frequency", loop.frequency.value_or(0) / 1e9, 2.5, 1e-9);

    // ---- Window ----------------------------------------------------------------
    check.equal("windows", loop.windows, 8);
    check.equal("window misses", loop.window_misses, 0);
    check.near("width mean", loop.width_mean.value_or(0), 150.625 / 400, 1e-9);
    check.near("width worst wide", loop.width_worst.value_or(0), 165.0 / 400, 1e-9);
    check.near("centre mean", loop.centre_mean.value_or(0), 0.625 / 400, 1e-9);
    check.near("centre worst late", loop.centre_worst.value_or(0), 10.0 / 400, 1e-9);

    // ---- Sampler and supply ----------------------------------------------------
    check.truth("hit before the span ignored", loop.hit_in_lock);
    check.near("hit min", loop.hit_min, vdd, 1e-12);
    check.near("power", loop.power * 1e3, 3.609375, 1e-9);
    check.near("icp before the close", loop.icp_close.value_or(0) / 1e-6, 10, 1e-6);
    check.near("icp settled", loop.icp_settled.value_or(0) / 1e-6, 12, 1e-6);
    check.near("vctrl settled", loop.vctrl_settled, 0.35, 1e-9);
    check.truth("no first period without release", !loop.first_period.has_value());

    // ---- Free-running ring between release and the first injection -------------
    // The first injection is at reference edge 2. Periods 5 to 8 of cycle 1,
    // the second half of its free-running edges, add up to 1601 ps, its
    // shortest is period 1 at 396 ps, and its 395 ps injected period falls in
    // the margin.
    LoopSettings released = settings(9e-9);
    released.release_time     = reference_edge(1);
    released.preset_frequency = 2.55e9;
    LoopFigures free_run = measure_loop(build(nominal), released);
    check.near("first period", free_run.first_period.value_or(0) / ps, 400.25, 1e-6);
    check.near("first period error slow", free_run.first_period_error.value_or(0) * 100,
               2.06375, 1e-6);
    check.near("restart shortest period", free_run.restart_min_period.value_or(0) / ps,
               396, 1e-6);
    released.preset_frequency = 2.45e9;
    check.near("first period error fast",
               measure_loop(build(nominal), released).first_period_error.value_or(0) * 100,
               -1.93875, 1e-6);

    // An extra edge 250 ps after edge 4 of cycle 1 leaves a 152 ps period
    Scenario runt;
    runt.extra_cycle = 1;
    LoopFigures with_runt = measure_loop(build(runt), released);
    check.near("restart runt", with_runt.restart_min_period.value_or(0) / ps, 152, 1e-6);
    check.near("runt is the shortest of the run", with_runt.shortest_period.value_or(0) / ps,
               152, 1e-6);
    check.truth("no shortest period without release", !loop.shortest_period.has_value());

    // ---- clk_out behind the buffer ---------------------------------------------
    // clk_out follows mx by 30 ps, so its shortest period is mx's injected
    // 395 ps, until edge 5 of cycle 10 comes 10 ps late and leaves 389 ps.
    check.near("shortest mx period", free_run.shortest_period.value_or(0) / ps, 395, 1e-6);
    check.near("shortest clk_out period", free_run.shortest_clk_out.value_or(0) / ps, 395, 1e-6);
    Scenario pinched;
    pinched.pinched_cycle = 10;
    LoopFigures pinch = measure_loop(build(pinched), released);
    check.near("pinched clk_out period", pinch.shortest_clk_out.value_or(0) / ps, 389, 1e-6);
    check.near("pinch leaves mx alone", pinch.shortest_period.value_or(0) / ps, 395, 1e-6);
    LoopSettings release_late = released;
    release_late.release_time = reference_edge(11) + 1e-9;
    release_late.close_time   = reference_edge(12) + 0.5e-9;
    check.near("pinch before release unread",
               measure_loop(build(pinched), release_late).shortest_clk_out.value_or(0) / ps, 395, 1e-6);
    Table no_out = build(nominal);
    *std::find(no_out.names.begin(), no_out.names.end(), "clk_out") = "clk_in";
    check.fails("missing clk_out", [&] { measure_loop(no_out, released); },
                "missing column 'clk_out'");
    check.truth("clk_out not needed without release", measure_loop(no_out, settings()).count_ok);

    // ---- Settled cycles in two spans ------------------------------------------
    // Cycles 18 to 20 trade 20 ps between periods 3 and 4, and the sampler and
    // the supply peak in cycle 19. Cycles 12 to 16 and 21 to 23 leave them out.
    Scenario disturbed;
    disturbed.disturbed = {18, 19, 20};
    disturbed.hit_dip   = 80e-9;
    Table disturbed_run = build(disturbed);
    LoopFigures last_eight = measure_loop(disturbed_run, settings());
    check.near("disturbed cycles read: jitter grows", last_eight.dj_pp.value_or(0) / ps, 13, 1e-6);
    check.truth("disturbed cycles read: sampler dip", !last_eight.hit_in_lock);
    LoopSettings spans = settings();
    spans.settled_spans = {{reference_edge(12) - 1e-9, reference_edge(17) + 1e-9},
                           {reference_edge(21) - 1e-9, stop_time}};
    LoopFigures apart = measure_loop(disturbed_run, spans);
    check.near("spans: spe", apart.spe_signed.value_or(0) / ps, -50.0 / 9, 1e-6);
    check.near("spans: dj", apart.dj_pp.value_or(0) / ps, 9, 1e-6);
    check.near("spans: frequency", apart.frequency.value_or(0) / 1e9, 2.5, 1e-9);
    check.truth("spans: sampler", apart.hit_in_lock);
    check.near("spans: power", apart.power * 1e3, 3.5, 1e-9);
    check.equal("spans: windows", apart.windows, 8);
    check.near("spans: width mean", apart.width_mean.value_or(0), 168.75 / 400, 1e-9);
    // vctrl 0.40 V to 61 ns, a ramp to 0.35 V at 62 ns, then 0.35 V: 11.775 V ns over 32 ns
    check.near("spans: vctrl", apart.vctrl_settled, 11.775 / 32, 1e-9);
    spans.settled_spans.back().first = reference_edge(22) - 1e-9;
    check.fails("spans short of eight", [&] { measure_loop(disturbed_run, spans); },
                "hold 7 reference cycles, 8 needed");

    // ---- Line early ------------------------------------------------------------
    Scenario early;
    early.phase_error = [](int k) { return -40 * ps * std::pow(0.7, k); };
    LoopFigures ahead = measure_loop(build(early), settings());
    check.near("early error negative", ahead.errors[0].error / ps, -40, 1e-6);
    check.near("early start error", ahead.start_error / ps, 40, 1e-6);
    check.near("early lock time", ahead.lock_time.value_or(0) / 1e-9, 24, 1e-6);

    // ---- Close after two cycles ------------------------------------------------
    LoopFigures late_close = measure_loop(build(nominal), settings(9e-9));
    check.equal("late close cycles", late_close.errors.size(), 23);
    check.near("late close start error", late_close.start_error / ps, 19.6, 1e-6);
    check.near("late close lock time", late_close.lock_time.value_or(0) / 1e-9, 16, 1e-6);

    // ---- Lock found and refused ------------------------------------------------
    Scenario slow;
    slow.phase_error = [](int k) { return 40 * ps * std::pow(0.85, k); };
    check.near("slow lock", measure_loop(build(slow), settings()).lock_time.value_or(0) / 1e-9,
               52, 1e-6);

    Scenario excursion;
    excursion.phase_error = [](int k) { return k == 15 ? 8 * ps : 40 * ps * std::pow(0.7, k); };
    check.near("lock after an excursion",
               measure_loop(build(excursion), settings()).lock_time.value_or(0) / 1e-9, 64, 1e-6);

    Scenario short_settle;
    short_settle.phase_error = [](int k) { return k == 18 ? -6 * ps : 40 * ps * std::pow(0.7, k); };
    LoopFigures short_run = measure_loop(build(short_settle), settings());
    check.truth("no lock with 6 settled errors", !short_run.lock_time.has_value());
    check.truth("note counts the settled errors",
                short_run.lock_note.find("only the last 6") != std::string::npos);

    Scenario drifting;
    drifting.phase_error = [](int k) { return 40 * ps * std::pow(0.95, k); };
    LoopFigures drift = measure_loop(build(drifting), settings());
    check.truth("no lock while drifting", !drift.lock_time.has_value());
    check.truth("note gives the last error",
                drift.lock_note.find("outside 5 ps") != std::string::npos);

    // ---- Worst window in the other direction ----------------------------------
    Scenario narrow;
    narrow.widths  = {150, 130, 150, 150, 160, 150, 150, 150};
    narrow.centres = {0, 2, -12, 0, 10, 0, 0, -4};
    LoopFigures narrow_window = measure_loop(build(narrow), settings());
    check.near("width worst narrow", narrow_window.width_worst.value_or(0), 130.0 / 400, 1e-9);
    check.near("centre worst early", narrow_window.centre_worst.value_or(0), -12.0 / 400, 1e-9);
    check.near("centre mean early", narrow_window.centre_mean.value_or(0), -0.5 / 400, 1e-9);

    Scenario missed;
    missed.missed_cycle = 21;
    LoopFigures miss = measure_loop(build(missed), settings());
    check.equal("window miss counted", miss.window_misses, 1);
    check.near("centre mean without the miss", miss.centre_mean.value_or(0),
               (0.625 * 8 - 10) / 7 / 400, 1e-9);

    // ---- Wrong edge counts -----------------------------------------------------
    Scenario dropped;
    dropped.dropped_cycle = 20;
    LoopFigures short_count = measure_loop(build(dropped), settings());
    check.truth("dropped edge fails the count", !short_count.count_ok);
    check.equal("dropped edge periods min", short_count.periods_min, 9);
    check.equal("dropped edge periods max", short_count.periods_max, 10);
    check.truth("no spe without the count", !short_count.spe_signed.has_value());

    Scenario extra;
    extra.extra_cycle = 18;
    LoopFigures long_count = measure_loop(build(extra), settings());
    check.truth("extra edge fails the count", !long_count.count_ok);
    check.equal("extra edge periods max", long_count.periods_max, 11);

    // ---- Sampler dip inside the span ------------------------------------------
    Scenario dip;
    dip.hit_dip       = 85e-9;
    dip.hit_dip_level = 0.2;
    LoopFigures dipped = measure_loop(build(dip), settings());
    check.truth("hit dip in the span", !dipped.hit_in_lock);
    check.near("hit dip level", dipped.hit_min, 0.2, 1e-12);

    // ---- Broken runs -----------------------------------------------------------
    check.fails("too few fb edges", [&] { measure_loop(build(nominal), settings(70e-9)); },
                "8 rising fb crossings after the close at 70 ns");
    Scenario dead;
    dead.reference_dead = true;
    check.fails("no refpd edge", [&] { measure_loop(build(dead), settings()); },
                "no rising refpd crossing");
    Scenario no_hit;
    no_hit.drop_hit = true;
    check.fails("missing hit", [&] { measure_loop(build(no_hit), settings()); },
                "missing column 'hit'");
    Table swapped = build(nominal);
    std::swap(swapped.columns[0][10], swapped.columns[0][11]);
    check.fails("unsorted time", [&] { measure_loop(swapped, settings()); },
                "time does not increase");

    LoopSettings late_release = settings(9e-9);
    late_release.release_time = reference_edge(2) + 1e-9;
    check.fails("release after the first injection",
                [&] { measure_loop(build(nominal), late_release); },
                "is not before the first injection");
    LoopSettings short_release = settings(9e-9);
    short_release.release_time = reference_edge(2) - 0.7e-9;
    check.fails("too few free-running edges",
                [&] { measure_loop(build(nominal), short_release); },
                "1 free-running mx edges");
    Table no_icp = build(nominal);
    *std::find(no_icp.names.begin(), no_icp.names.end(), "icp") = "icq";
    check.fails("missing icp", [&] { measure_loop(no_icp, settings()); },
                "missing column 'icp'");

    // ---- Error trace -----------------------------------------------------------
    write_errors(check.work_path("errors.dat"), loop.errors);
    Table trace = read_table(check.work_path("errors.dat"));
    check.equal("trace rows", trace.rows(), 25);
    check.near("trace time", trace.scale()[2], reference_edge(2), 1e-18);
    check.near("trace error", trace.column("error")[1] / ps, 28, 1e-6);

    // ---- Printed figures -------------------------------------------------------
    const std::string run_file = check.work_path("loop.dat");
    write_table(run_file, build(nominal));
    Outcome printed = run_command({"loop", run_file, "--ratio", "10", "--vdd", "0.7",
                                   "--close", "1e-9", "--errors",
                                   check.work_path("loop_errors.dat")});
    const std::pair<const char*, double> expected[] = {
        {"start_error_ps", 40},          {"cycles", 25},
        {"locked", 1},                   {"lock_ns", 24},
        {"count_ok", 1},                 {"periods_min", 10},
        {"periods_max", 10},             {"spe_ps", 50.0 / 9},
        {"spe_signed_ps", -50.0 / 9},    {"dj_pp_ps", 9},
        {"freq_ghz", 2.5},               {"win_misses", 0},
        {"win_width_frac", 0.3765625},   {"win_centre_frac", 0.0015625},
        {"win_width_worst_frac", 0.4125}, {"win_centre_worst_frac", 0.025},
        {"hit_in_lock", 1},              {"hit_min_v", 0.7},
        {"power_mw", 3.609375},          {"icp_close_ua", 10},
        {"icp_settled_ua", 12},          {"vctrl_lock_v", 0.35},
    };
    check.truth("loop stdout well formed", printed.well_formed);
    check.equal("loop figure count", printed.figures.size(), 22);
    for (const auto& figure : expected)
        check.near(figure.first, printed.figures[figure.first],
                   figure.second, 1e-5 * std::max(1.0, std::fabs(figure.second)));
    check.equal("printed errors file", read_table(check.work_path("loop_errors.dat")).rows(), 25);

    const std::string drift_file = check.work_path("loop_drift.dat");
    write_table(drift_file, build(drifting));
    Outcome unlocked = run_command({"loop", drift_file, "--ratio", "10", "--vdd", "0.7"});
    check.near("printed not locked", unlocked.figures["locked"], 0, 0);
    check.truth("printed no lock time", unlocked.figures.count("lock_ns") == 0);
    check.truth("printed reason for no lock", unlocked.err.find("not locked") != std::string::npos);
    check.truth("printed figures without lock", unlocked.figures.count("spe_ps") == 1);
    check.truth("no icp before a close at the start", unlocked.figures.count("icp_close_ua") == 0);

    Outcome free_printed = run_command({"loop", run_file, "--ratio", "10", "--vdd", "0.7",
                                        "--close", "9e-9", "--release", "6e-9",
                                        "--preset-freq", "2.45e9"});
    check.near("printed first period", free_printed.figures["first_period_ps"], 400.25, 1e-4);
    check.near("printed first period error", free_printed.figures["first_period_error_pct"],
               -1.93875, 1e-5);
    check.near("printed restart shortest period",
               free_printed.figures["restart_min_period_ps"], 396, 1e-4);
    const std::string disturbed_file = check.work_path("loop_disturbed.dat");
    write_table(disturbed_file, build(disturbed));
    char spans_text[128];
    std::snprintf(spans_text, sizeof spans_text, "%.9g:%.9g,%.9g:%.9g",
                  reference_edge(12) - 1e-9, reference_edge(17) + 1e-9,
                  reference_edge(21) - 1e-9, stop_time);
    Outcome spans_printed = run_command({"loop", disturbed_file, "--ratio", "10", "--vdd", "0.7",
                                         "--settled", spans_text});
    check.near("printed spans dj", spans_printed.figures["dj_pp_ps"], 9, 1e-5);
    check.near("printed spans power", spans_printed.figures["power_mw"], 3.5, 1e-5);
    Outcome one_bound = run_command({"loop", disturbed_file, "--ratio", "10", "--vdd", "0.7",
                                     "--settled", "5e-8"});
    check.truth("span without a colon", one_bound.err.find("'5e-8' is not FROM:TO") != std::string::npos);
    Outcome reversed_span = run_command({"loop", disturbed_file, "--ratio", "10", "--vdd", "0.7",
                                         "--settled", "6e-8:5e-8"});
    check.truth("span that ends first", reversed_span.err.find("does not end after it starts") != std::string::npos);
    Outcome garbled_span = run_command({"loop", disturbed_file, "--ratio", "10", "--vdd", "0.7",
                                        "--settled", "5e-8:x"});
    check.equal("garbled span status", garbled_span.status, 2);
    check.truth("printed shortest clk_out", free_printed.figures.count("shortest_clk_out_period_ps") == 1);
    check.near("printed shortest clk_out value", free_printed.figures["shortest_clk_out_period_ps"], 395, 1e-4);

    Outcome no_release = run_command({"loop", run_file, "--ratio", "10", "--vdd", "0.7",
                                      "--preset-freq", "2.5e9"});
    check.truth("preset frequency needs release",
                no_release.err.find("--preset-freq needs --release") != std::string::npos);
}
