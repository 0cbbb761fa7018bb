// ==============================================================================
// fit.cpp    Loop gain and carry from a phase-step response
// ==============================================================================

#include "fit.hpp"

#include "waveform.hpp"

#include <array>
#include <cmath>

namespace {

constexpr std::size_t least_errors = 4;

}  // namespace

// ---- Least squares in a = 1 + c - G, b = -c and d = G times the offset --------

StepFit fit_step(const StepErrors& given)
{
    const std::vector<double>& errors = given.after;
    if (errors.size() < least_errors)
        throw MeasureError(std::to_string(errors.size()) + " errors after the step, "
                           + std::to_string(least_errors) + " needed");
    if (!given.before.empty() && given.before.size() != 2)
        throw MeasureError(std::to_string(given.before.size())
                           + " errors before the step, 2 or none needed");
    for (const std::vector<double>* part : {&given.before, &given.after})
        for (double error : *part)
            if (!std::isfinite(error))
                throw MeasureError("an error about the step is not finite");
    if (errors[0] == 0)
        throw MeasureError("the first error after the step is zero");
    double previous = given.before.empty() ? 0 : given.before[0];
    double last     = given.before.empty() ? 0 : given.before[1];

    // Row: target = a x + b y + d w. The first row has the step in it, so it
    // is taken as the sum of the two equations around the step.
    std::vector<std::array<double, 4>> rows;
    rows.push_back({errors[0] + last, last + previous, 2, errors[1] + errors[0]});
    for (std::size_t k = 1; k + 1 < errors.size(); ++k)
        rows.push_back({errors[k], errors[k - 1], 1, errors[k + 1]});

    // Normal equations, solved by Cramer's rule
    double m[3][3] = {}, v[3] = {};
    for (const auto& row : rows)
        for (int i = 0; i < 3; ++i) {
            v[i] += row[i] * row[3];
            for (int j = 0; j < 3; ++j)
                m[i][j] += row[i] * row[j];
        }
    auto determinant = [](const double q[3][3]) {
        return q[0][0] * (q[1][1] * q[2][2] - q[1][2] * q[2][1])
             - q[0][1] * (q[1][0] * q[2][2] - q[1][2] * q[2][0])
             + q[0][2] * (q[1][0] * q[2][1] - q[1][1] * q[2][0]);
    };
    double whole = determinant(m);
    double scale = m[0][0] * m[1][1] * m[2][2];
    if (!(std::fabs(whole) > 1e-12 * scale))
        throw MeasureError("the errors after the step do not separate gain, carry and offset");
    double solution[3];
    for (int unknown = 0; unknown < 3; ++unknown) {
        double q[3][3];
        for (int i = 0; i < 3; ++i)
            for (int j = 0; j < 3; ++j)
                q[i][j] = j == unknown ? v[i] : m[i][j];
        solution[unknown] = determinant(q) / whole;
    }
    const double a = solution[0], b = solution[1], d = solution[2];

    StepFit fit;
    fit.carry    = -b;
    fit.gain     = 1 - a - b;
    fit.base     = fit.gain != 0 ? d / fit.gain : 0;
    fit.gain_raw = -errors[1] / errors[0];
    fit.errors   = static_cast<int>(errors.size());

    // The step's own response: about the settled level, less what the
    // errors before the step would have gone on to
    double before_last = last - fit.base, before_previous = previous - fit.base;
    if (given.before.empty())
        before_last = before_previous = 0;
    double carried_1 = a * before_last + b * before_previous;
    double carried_2 = a * carried_1 + b * before_last;
    double own_1 = errors[0] - fit.base - carried_1;
    double own_2 = errors[1] - fit.base - carried_2;
    if (own_1 == 0)
        throw MeasureError("the step's own first error is zero");
    fit.gain_two = -own_2 / own_1;

    double squares = 0;
    for (const auto& row : rows) {
        double miss = row[3] - a * row[0] - b * row[1] - d * row[2];
        squares += miss * miss;
    }
    fit.residual = std::sqrt(squares / rows.size());
    return fit;
}

// ---- Input -------------------------------------------------------------------

StepErrors read_step_errors(const Table& table)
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
    if (cycle.back() < 1)
        throw MeasureError("no error after the step (cycle 1 on)");

    StepErrors errors;
    for (std::size_t row = 0; row < cycle.size(); ++row) {
        if (cycle[row] >= 1)
            errors.after.push_back(error[row]);
        else if (cycle[row] >= -1)
            errors.before.push_back(error[row]);
    }
    if (errors.before.size() == 1)
        throw MeasureError("cycle 0 without cycle -1 before the step");
    return errors;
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
    figures.first   = errors.front().error;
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
