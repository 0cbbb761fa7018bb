// ==============================================================================
// step.cpp    Phase-error response of the closed loop
// ==============================================================================

#include "step.hpp"

#include "gain.hpp"
#include "reference.hpp"

#include <cmath>

namespace {

constexpr int guard_periods = 4;  // reference periods a cycle may take

}  // namespace

StepResult step_response(const LineModel& line, const PumpModel& pump,
                         const LoopParameters& parameters, const StepSettings& settings)
{
    if (settings.ratio < 10 || settings.ratio > 24 || settings.ratio % 2)
        throw MeasureError("ratio " + std::to_string(settings.ratio) + " is not 10 to 24 and even");
    if (settings.band < 0 || settings.band >= model_bands)
        throw MeasureError("band " + std::to_string(settings.band) + " is not 0 to 15");
    if (settings.cycles < 1)
        throw MeasureError("a step response needs one cycle at least");

    const double reference_period = 1 / parameters.reference_hz;
    auto locked = vctrl_for_lock(line, parameters, settings.band, settings.ratio);
    if (!locked)
        throw MeasureError("band " + std::to_string(settings.band) + " does not reach "
                           + format_number(settings.ratio * parameters.reference_hz / 1e9)
                           + " GHz at any vctrl");
    double lock = *locked;

    // A frequency step starts N periods that last a reference period plus E
    StepResult result;
    result.vctrl_start = lock;
    if (settings.kind == StepKind::frequency && settings.vctrl >= 0) {
        result.vctrl_start = settings.vctrl;
    } else if (settings.kind == StepKind::frequency) {
        double period = (reference_period + settings.error) / settings.ratio;
        auto found = vctrl_for_period(line, settings.band, period, lock);
        if (!found)
            throw MeasureError("band " + std::to_string(settings.band)
                               + " has no vctrl for a first error of "
                               + format_number(settings.error * 1e12) + " ps");
        result.vctrl_start = *found;
    }

    AnalogLoop loop(line, pump, parameters);
    loop.set_vctrl(result.vctrl_start);
    Controls controls;
    controls.ratio   = (settings.ratio - 10) / 2;
    controls.band    = settings.band;
    controls.inj_en  = settings.inject;
    controls.pump_en = settings.pump;
    controls.pd      = false;
    loop.start(controls);

    // The ring starts at 0 s from an injected edge, or from the reference
    // edge that released it. The next rising reference edge is the one of the
    // first injection.
    double own = settings.ratio * line.period(settings.band, result.vctrl_start);
    double first_rise = settings.kind == StepKind::phase ? own - settings.error
                                                         : reference_period;
    Reference reference(parameters.reference_hz, first_rise, first_rise - reference_period / 2);
    loop.set_reference_level(reference.level_before_start());

    double limit = first_rise + guard_periods * settings.cycles * reference_period;
    while (static_cast<int>(loop.errors().size()) < settings.cycles && loop.time() < limit)
        run_open(loop, reference, loop.time() + reference_period);
    if (static_cast<int>(loop.errors().size()) < settings.cycles)
        throw MeasureError("only " + std::to_string(loop.errors().size()) + " injections in "
                           + format_number(limit * 1e9) + " ns, "
                           + std::to_string(settings.cycles) + " needed");

    result.errors.assign(loop.errors().begin(), loop.errors().begin() + settings.cycles);
    result.cycles = loop.cycles();
    result.events = loop.events();
    return result;
}

double own_gain(const StepResult& result)
{
    if (result.errors.size() < 2)
        throw MeasureError("the loop gain of a step needs two errors, the run has "
                           + std::to_string(result.errors.size()));
    double first = result.errors[0].error;
    if (first == 0)
        throw MeasureError("the loop gain of a step needs a first error that is not 0");
    return -result.errors[1].error / first;
}

int overshoots(const std::vector<double>& errors, double tolerance)
{
    std::size_t settled = errors.size();
    while (settled > 0 && std::fabs(errors[settled - 1]) <= tolerance)
        --settled;
    int crossings = 0, sign = 0;
    for (std::size_t index = 0; index < settled; ++index) {
        if (std::fabs(errors[index]) <= tolerance)
            continue;
        int now = errors[index] > 0 ? 1 : -1;
        crossings += sign != 0 && now != sign;
        sign = now;
    }
    return crossings;
}
