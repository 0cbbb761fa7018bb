// ==============================================================================
// fit.cpp    Loop gain and carry from a phase-step response
// ==============================================================================

#include "fit.hpp"

#include "waveform.hpp"

#include <cmath>

namespace {

constexpr std::size_t least_errors = 4;

}  // namespace

// ---- Least squares in a = 1 + c - G and b = -c -------------------------------

StepFit fit_step(const std::vector<double>& errors)
{
    if (errors.size() < least_errors)
        throw MeasureError(std::to_string(errors.size()) + " errors after the step, "
                           + std::to_string(least_errors) + " needed");
    for (double error : errors)
        if (!std::isfinite(error))
            throw MeasureError("an error after the step is not finite");
    if (errors[0] == 0)
        throw MeasureError("the first error after the step is zero");

    // Row k: target = a x + b y. The first row has no e_0, and its target
    // takes e_1 over, since e_2 = (a - 1) e_1.
    std::vector<double> x, y, target;
    x.push_back(errors[0]);
    y.push_back(0);
    target.push_back(errors[1] + errors[0]);
    for (std::size_t k = 1; k + 1 < errors.size(); ++k) {
        x.push_back(errors[k]);
        y.push_back(errors[k - 1]);
        target.push_back(errors[k + 1]);
    }

    double xx = 0, xy = 0, yy = 0, xt = 0, yt = 0;
    for (std::size_t row = 0; row < x.size(); ++row) {
        xx += x[row] * x[row];
        xy += x[row] * y[row];
        yy += y[row] * y[row];
        xt += x[row] * target[row];
        yt += y[row] * target[row];
    }
    double determinant = xx * yy - xy * xy;
    if (!(std::fabs(determinant) > 1e-12 * xx * yy))
        throw MeasureError("the errors after the step do not separate gain and carry");
    double a = (xt * yy - yt * xy) / determinant;
    double b = (yt * xx - xt * xy) / determinant;

    StepFit fit;
    fit.carry    = -b;
    fit.gain     = 1 - a - b;
    fit.gain_two = -errors[1] / errors[0];
    fit.errors   = static_cast<int>(errors.size());

    double squares = 0;
    for (std::size_t row = 0; row < x.size(); ++row) {
        double miss = target[row] - a * x[row] - b * y[row];
        squares += miss * miss;
    }
    fit.residual = std::sqrt(squares / x.size());
    return fit;
}

// ---- Input -------------------------------------------------------------------

std::vector<double> read_step_errors(const Table& table)
{
    if (table.names.empty() || table.names.front() != "cycle")
        throw MeasureError("missing column 'cycle', which must come first");
    const std::vector<double>& cycle = table.scale();
    const std::vector<double>& error = table.column("error_ps");
    for (std::size_t row = 0; row < cycle.size(); ++row)
        if (cycle[row] != cycle[0] + static_cast<double>(row) || cycle[row] != std::floor(cycle[row]))
            throw MeasureError("cycle " + format_number(cycle[row]) + " at data row "
                               + std::to_string(row + 1) + " does not follow "
                               + format_number(cycle[0]) + " by whole steps");
    return error;
}

// ---- Carry with the pump off -------------------------------------------------

CarryFigures measure_carry(const std::vector<PhaseError>& errors, double step_time)
{
    std::vector<double> times;
    for (const PhaseError& error : errors)
        times.push_back(error.reference_time);
    if (times.empty())
        throw MeasureError("no phase error in the run");
    std::size_t step = nearest_index(times, step_time);
    if (step == 0)
        throw MeasureError("no injection before the step at " + format_number(step_time * 1e9) + " ns");
    if (step + 1 >= errors.size())
        throw MeasureError("no injection after the step at " + format_number(step_time * 1e9) + " ns");

    CarryFigures figures;
    figures.base    = errors[step - 1].error;
    figures.stepped = errors[step].error - figures.base;
    figures.next    = errors[step + 1].error - figures.base;
    if (!(std::fabs(figures.stepped) > 1e-12))
        throw MeasureError("the step moved the error by " + format_number(figures.stepped * 1e12)
                           + " ps, under 1 ps");
    figures.carry = figures.next / figures.stepped;
    if (step >= 2)
        figures.settling = figures.base - errors[step - 2].error;
    return figures;
}
