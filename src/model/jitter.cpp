// ==============================================================================
// jitter.cpp    Random jitter from integrated phase noise
// ==============================================================================

#include "jitter.hpp"

#include "table.hpp"

#include <cmath>

namespace {

constexpr double two_pi = 6.283185307179586;

// Integral of a power law through (f0, s0) and (f1, s1) from a to b. The
// powers are taken of b / f0 and a / f0, because two close offsets of a
// measured spectrum can give a slope of several hundred.
double power_law_area(double f0, double s0, double f1, double s1, double a, double b)
{
    double slope = std::log(s1 / s0) / std::log(f1 / f0);
    if (std::fabs(slope + 1) < 1e-9)
        return s0 * f0 * std::log(b / a);
    return s0 * f0 / (slope + 1) * (std::pow(b / f0, slope + 1) - std::pow(a / f0, slope + 1));
}

}  // namespace

double integrated_jitter(const std::vector<PhaseNoisePoint>& curve, double carrier,
                         double low, double high)
{
    if (curve.size() < 2)
        throw MeasureError("a phase-noise curve needs two points at least");
    if (!(carrier > 0) || !(low > 0) || !(high > low))
        throw MeasureError("carrier and offsets must be positive, with the upper offset above the lower");
    for (std::size_t index = 1; index < curve.size(); ++index)
        if (!(curve[index].offset > curve[index - 1].offset) || !(curve[index - 1].offset > 0))
            throw MeasureError("phase-noise offsets must be positive and increase");
    if (low < curve.front().offset || high > curve.back().offset)
        throw MeasureError("the phase-noise curve does not span "
                           + format_number(low) + " to " + format_number(high) + " Hz");

    double area = 0;
    for (std::size_t index = 1; index < curve.size(); ++index) {
        double f0 = curve[index - 1].offset;
        double f1 = curve[index].offset;
        double a = std::max(f0, low);
        double b = std::min(f1, high);
        if (!(b > a))
            continue;
        double s0 = std::pow(10, curve[index - 1].level / 10);
        double s1 = std::pow(10, curve[index].level / 10);
        area += power_law_area(f0, s0, f1, s1, a, b);
    }

    // L(f) is single-sideband, so the phase variance is twice its area.
    return std::sqrt(2 * area) / (two_pi * carrier);
}

double random_jitter(const JitterSources& sources, double low, double high)
{
    double sum = 0;
    int counted = 0;
    for (const auto* curve : {&sources.line, &sources.pump, &sources.reference_path, &sources.buffer}) {
        if (curve->empty())
            continue;
        double part = integrated_jitter(*curve, sources.carrier, low, high);
        sum += part * part;
        ++counted;
    }
    if (counted == 0)
        throw MeasureError("no phase-noise source to integrate");
    return std::sqrt(sum);
}
