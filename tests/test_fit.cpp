// ==============================================================================
// test_fit.cpp    Tests of the step fit and the carry
// ==============================================================================

#include "check.hpp"
#include "fit.hpp"

#include <algorithm>
#include <cmath>

namespace {

constexpr double vdd = 0.7;
constexpr double ps  = 1e-12;

// Errors after a step of first, with gain G and carry c
std::vector<double> response(double gain, double carry, double first, int count)
{
    std::vector<double> errors{first, (carry - gain) * first};
    while (static_cast<int>(errors.size()) < count) {
        std::size_t k = errors.size() - 1;
        errors.push_back((1 + carry - gain) * errors[k] - carry * errors[k - 1]);
    }
    return errors;
}

StepFit fit_after(const std::vector<double>& errors)
{
    StepErrors given;
    given.after = errors;
    return fit_step(given);
}

// A loop that settles from a first error of 17.9 ps, with the reference
// stepped by step at injection 7, then errors 5 to 16 about a level offset
// by 1.5 ps from the settled one: e_(k+1) = f_k + c e_k less any step, and
// the pump moves f by -G e at each injection.
StepErrors settling_then_step(double gain, double carry, double step)
{
    std::vector<double> error{0, 17.9};
    double frequency = -gain * error[1];
    for (int k = 1; k < 16; ++k) {
        error.push_back(frequency + carry * error[k] - (k + 1 == 7 ? step : 0));
        frequency -= gain * error[k + 1];
    }
    StepErrors given;
    given.before = {error[5] + 1.5, error[6] + 1.5};
    for (int k = 7; k <= 16; ++k)
        given.after.push_back(error[k] + 1.5);
    return given;
}

bool apart(const StepFit& one, const StepFit& other)
{
    return std::fabs(one.gain - other.gain) > 0.01 || std::fabs(one.carry - other.carry) > 0.01;
}

// refpd and fb of a run with the pump off: reference edges every 4 ns from
// 5 ns, each fb edge its error after its reference edge, 20 ps ramps
Table carry_run(const std::vector<double>& errors)
{
    std::vector<std::pair<double, double>> refpd, fb;
    auto edge = [](std::vector<std::pair<double, double>>& signal, double time) {
        signal.emplace_back(time - 10 * ps, 0);
        signal.emplace_back(time + 10 * ps, vdd);
        signal.emplace_back(time + 1e-9 - 10 * ps, vdd);
        signal.emplace_back(time + 1e-9 + 10 * ps, 0);
    };
    for (std::size_t k = 0; k < errors.size(); ++k) {
        double reference = 5e-9 + 4e-9 * k;
        edge(refpd, reference);
        edge(fb, reference + errors[k]);
    }

    std::vector<double> grid{0};
    for (const auto& point : refpd)
        grid.push_back(point.first);
    for (const auto& point : fb)
        grid.push_back(point.first);
    std::sort(grid.begin(), grid.end());
    grid.erase(std::unique(grid.begin(), grid.end()), grid.end());

    auto level = [](const std::vector<std::pair<double, double>>& signal, double time) {
        if (time <= signal.front().first)
            return 0.0;
        for (std::size_t k = 1; k < signal.size(); ++k)
            if (time <= signal[k].first) {
                double share = (time - signal[k - 1].first) / (signal[k].first - signal[k - 1].first);
                return signal[k - 1].second + share * (signal[k].second - signal[k - 1].second);
            }
        return signal.back().second;
    };

    Table table;
    table.names = {"time", "refpd", "fb"};
    table.columns.assign(3, {});
    for (double time : grid) {
        table.columns[0].push_back(time);
        table.columns[1].push_back(level(refpd, time));
        table.columns[2].push_back(level(fb, time));
    }
    return table;
}

}  // namespace

void test_fit(Check& check)
{
    // ---- Gain and carry fitted back -------------------------------------------
    StepFit nominal = fit_after(response(0.3, 0.04, -20, 10));
    check.near("fit gain", nominal.gain, 0.3, 1e-6);
    check.near("fit carry", nominal.carry, 0.04, 1e-6);
    check.near("fit gain from two errors", nominal.gain_two, 0.26, 1e-9);
    check.near("fit residual", nominal.residual, 0, 1e-9);
    check.equal("fit errors", nominal.errors, 10);

    StepFit early = fit_after(response(0.3, 0.04, 20, 10));
    check.near("fit early step gain", early.gain, 0.3, 1e-6);
    check.near("fit early step carry", early.carry, 0.04, 1e-6);

    StepFit doubled = fit_after(response(0.6, 0.04, -20, 10));
    check.near("fit doubled gain", doubled.gain, 0.6, 1e-6);
    check.truth("fit doubled gain apart", apart(doubled, nominal));

    StepFit reversed = fit_after(response(0.3, -0.04, -20, 10));
    check.near("fit carry of the other sign", reversed.carry, -0.04, 1e-6);
    check.near("fit gain with the other carry", reversed.gain, 0.3, 1e-6);
    check.truth("fit carry sign apart", apart(reversed, nominal));

    std::vector<double> swapped = response(0.3, 0.04, -20, 10);
    std::swap(swapped[2], swapped[3]);
    StepFit swap = fit_after(swapped);
    check.truth("fit swapped pair apart", apart(swap, nominal));
    check.truth("fit swapped pair residual", swap.residual > 0.1);

    std::vector<double> short_run = response(0.3, 0.04, -20, 4);
    check.near("fit of four errors", fit_after(short_run).gain, 0.3, 1e-6);
    short_run.pop_back();
    check.fails("fit of three errors", [&] { fit_after(short_run); }, "3 errors after the step, 4 needed");
    check.fails("fit from a zero error", [&] { fit_after({0, 1, 2, 3}); }, "first error after the step is zero");

    // ---- Step into a loop still settling, about an offset level ---------------
    StepErrors settling = settling_then_step(0.34, 0.04, 20);
    StepFit through = fit_step(settling);
    check.near("settling: gain", through.gain, 0.34, 1e-6);
    check.near("settling: carry", through.carry, 0.04, 1e-6);
    check.near("settling: offset", through.base, 1.5, 1e-6);
    check.near("settling: gain of the step alone", through.gain_two, 0.30, 1e-6);
    check.truth("settling: raw gain off", std::fabs(through.gain_raw - 0.30) > 0.05);
    check.truth("settling: residual", through.residual < 1e-9);
    StepErrors early_settling = settling_then_step(0.34, 0.04, -20);
    check.near("settling, early step: gain", fit_step(early_settling).gain, 0.34, 1e-6);
    StepErrors unsettled_unknown = settling;
    unsettled_unknown.before.clear();
    StepFit unknown_fit = fit_step(unsettled_unknown);
    check.truth("settling without the errors before: fit off",
                std::fabs(unknown_fit.gain - 0.34) > 0.005 || std::fabs(unknown_fit.gain_two - 0.30) > 0.005);
    StepErrors one_before = settling;
    one_before.before.pop_back();
    check.fails("one error before the step", [&] { fit_step(one_before); }, "1 errors before the step");

    // ---- Files -----------------------------------------------------------------
    StepFit from_file = fit_step(read_step_errors(read_table(check.case_path("step_errors.dat"))));
    check.near("file base", from_file.base, 0, 1e-6);
    check.near("file gain", from_file.gain, 0.3, 1e-6);
    check.near("file carry", from_file.carry, 0.04, 1e-6);
    StepErrors with_before = read_step_errors(read_table(check.case_path("step_settling.dat")));
    check.equal("file errors before the step", with_before.before.size(), 2);
    check.near("file error at cycle -1", with_before.before.front(), 0.5, 0);
    check.near("file error at cycle 0", with_before.before.back(), 0.3, 0);
    check.equal("file errors after the step", with_before.after.size(), 5);
    check.near("file first error after the step", with_before.after.front(), -19.8, 0);
    check.fails("file with a gap", [&] { read_step_errors(read_table(check.case_path("step_gap.dat"))); },
                "cycle 4 at data row 3");

    Outcome printed = run_command({"fit", check.case_path("step_errors.dat")});
    check.equal("fit status", printed.status, 0);
    check.truth("fit stdout well formed", printed.well_formed);
    check.equal("fit figure count", printed.figures.size(), 7);
    check.near("printed gain_two_raw", printed.figures["gain_two_raw"], 0.26, 1e-6);
    check.near("printed fit_base_ps", printed.figures["fit_base_ps"], 0, 1e-5);
    check.near("printed gain_fit", printed.figures["gain_fit"], 0.3, 1e-5);
    check.near("printed carry_fit", printed.figures["carry_fit"], 0.04, 1e-5);
    check.near("printed gain_two", printed.figures["gain_two"], 0.26, 1e-6);
    check.near("printed fit_errors", printed.figures["fit_errors"], 5, 0);

    const std::pair<const char*, const char*> broken[] = {
        {"step_short.dat", "3 errors after the step, 4 needed"},
        {"empty.dat", "empty file"},
        {"step_garbled.dat", "line 4"},
        {"step_no_error.dat", "missing column 'error_ps'"},
    };
    for (const auto& file : broken) {
        Outcome failed = run_command({"fit", check.case_path(file.first)});
        check.equal(file.first, failed.status, 2);
        check.truth(file.second, failed.err.find(file.second) != std::string::npos);
        check.truth("no figure from a broken file", failed.out.empty());
    }

    // ---- Carry with the pump off -----------------------------------------------
    // Errors settle at 2 ps, the reference steps 20 ps late at the fourth
    // injection, and the next error keeps 0.04 of the step.
    std::vector<double> errors{17.9 * ps, 2.7 * ps, 2.03 * ps, -18 * ps, (2.03 - 0.04 * 20.03) * ps};
    Table run = carry_run(errors);
    LoopSettings settings;
    settings.vdd = vdd;
    CarryFigures carry = measure_carry(phase_errors(run, settings), 17e-9);
    check.near("carry", carry.carry, 0.04, 1e-6);
    check.near("carry base", carry.base / ps, 2.03, 1e-6);
    check.near("carry step", carry.stepped / ps, -20.03, 1e-6);
    check.near("carry next", carry.next / ps, -0.8012, 1e-6);
    check.near("carry settling", carry.settling.value_or(0) / ps, -0.67, 1e-6);
    check.near("carry first error", carry.first / ps, 17.9, 1e-6);

    std::vector<double> double_carry = errors;
    double_carry[4] = (2.03 - 0.08 * 20.03) * ps;
    check.near("carry doubled", measure_carry(phase_errors(carry_run(double_carry), settings), 17e-9).carry,
               0.08, 1e-6);
    std::vector<double> early_step = errors;
    early_step[3] = 22.03 * ps;
    early_step[4] = (2.03 + 0.04 * 20) * ps;
    check.near("carry of an early step", measure_carry(phase_errors(carry_run(early_step), settings), 17e-9).carry,
               0.04, 1e-6);
    std::vector<double> opposite = errors;
    opposite[4] = (2.03 + 0.04 * 20.03) * ps;
    check.near("carry of the other sign", measure_carry(phase_errors(carry_run(opposite), settings), 17e-9).carry,
               -0.04, 1e-6);

    check.fails("carry without a later injection",
                [&] { measure_carry(phase_errors(run, settings), 21e-9); }, "no injection after the step");
    check.fails("carry without an earlier injection",
                [&] { measure_carry(phase_errors(run, settings), 5e-9); }, "no injection before the step");
    std::vector<double> flat{2 * ps, 2 * ps, 2 * ps, 2.5 * ps, 2 * ps};
    check.fails("carry without a step",
                [&] { measure_carry(phase_errors(carry_run(flat), settings), 17e-9); }, "under 1 ps");

    const std::string run_file = check.work_path("carry.dat");
    write_table(run_file, run);
    Outcome carry_printed = run_command({"carry", run_file, "--vdd", "0.7", "--step", "17e-9"});
    check.equal("carry status", carry_printed.status, 0);
    check.truth("carry stdout well formed", carry_printed.well_formed);
    check.near("printed carry", carry_printed.figures["carry"], 0.04, 1e-5);
    check.near("printed carry_step_ps", carry_printed.figures["carry_step_ps"], -20.03, 1e-4);
    check.near("printed carry_first_ps", carry_printed.figures["carry_first_ps"], 17.9, 1e-4);
    Outcome carry_late = run_command({"carry", run_file, "--vdd", "0.7", "--step", "17e-9",
                                      "--close", "6e-9"});
    check.near("carry after a close", carry_late.figures["carry"], 0.04, 1e-5);
    check.near("first error after a close", carry_late.figures["carry_first_ps"], 2.7, 1e-4);
    Outcome carry_broken = run_command({"carry", check.case_path("small.dat"), "--vdd", "0.7",
                                        "--step", "17e-9"});
    check.equal("carry broken status", carry_broken.status, 2);
    Outcome carry_no_step = run_command({"carry", run_file, "--vdd", "0.7"});
    check.truth("carry needs the step", carry_no_step.err.find("--step is required") != std::string::npos);
}
