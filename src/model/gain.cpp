// ==============================================================================
// gain.cpp    Lock point, loop gain and bandwidth
// ==============================================================================

#include "gain.hpp"

#include <cmath>

namespace {

constexpr double difference_step = 0.025;  // V, half a table step
constexpr double two_pi = 6.283185307179586;

}  // namespace

std::optional<double> vctrl_for_period(const LineModel& line, int band, double period,
                                       double near)
{
    const std::vector<double>& grid    = line.vctrl(band);
    const std::vector<double>& periods = line.periods(band);
    std::optional<double> best;
    for (std::size_t index = 1; index < grid.size(); ++index) {
        double p0 = periods[index - 1];
        double p1 = periods[index];
        if (p0 == 0 || p1 == 0)
            continue;
        if (period < std::min(p0, p1) || period > std::max(p0, p1))
            continue;
        double v0 = grid[index - 1];
        double v1 = grid[index];
        double found = p1 == p0 ? v0 : v0 + (period - p0) / (p1 - p0) * (v1 - v0);
        if (!best || std::fabs(found - near) < std::fabs(*best - near))
            best = found;
    }
    return best;
}

std::optional<double> vctrl_for_lock(const LineModel& line, const LoopParameters& parameters,
                                     int band, int ratio)
{
    return vctrl_for_period(line, band, 1 / (parameters.reference_hz * ratio), parameters.vdd / 2);
}

double line_sensitivity(const LineModel& line, int band, double vctrl)
{
    double low  = std::max(vctrl - difference_step, line.vctrl(band).front());
    double high = std::min(vctrl + difference_step, line.vctrl(band).back());
    double period = line.period(band, vctrl);
    double p_low  = line.period(band, low);
    double p_high = line.period(band, high);
    if (period == 0 || p_low == 0 || p_high == 0)
        throw MeasureError("band " + std::to_string(band) + " stops near vctrl "
                           + format_number(vctrl) + " V");
    return -(p_high - p_low) / (high - low) / period;
}

double loop_gain(double reference_period, double kline, double icp, double cloop)
{
    return reference_period * kline * icp / cloop;
}

double dominant_root(double gain, double carry)
{
    if (!(gain > 0 && gain < 1))
        throw MeasureError("loop gain " + format_number(gain)
                           + " is outside 0 to 1, where the loop settles without overshoot");
    if (!(std::fabs(carry) <= carry_limit))
        throw MeasureError("carry " + format_number(carry) + " lies outside -"
                           + format_number(carry_limit) + " to " + format_number(carry_limit));

    double half = (1 + carry - gain) / 2;
    double discriminant = half * half - carry;
    if (discriminant < 0)
        throw MeasureError("loop gain " + format_number(gain) + " with carry "
                           + format_number(carry) + " has complex roots, so the errors ring");
    double root = half >= 0 ? half + std::sqrt(discriminant) : half - std::sqrt(discriminant);
    if (!(root > 0 && root < 1))
        throw MeasureError("loop gain " + format_number(gain) + " with carry "
                           + format_number(carry) + " has its dominant root at "
                           + format_number(root) + ", outside 0 to 1");
    return root;
}

// The bandwidth is the rate of the dominant root, f_ref ln(1/|z|) / (2 pi),
// which is f_ref ln(1/(1 - G)) / (2 pi) at c = 0. The -3 dB point of the
// sampled transfer from reference phase to output phase was not taken,
// because it differs from that rate even at c = 0, so it would move the
// bandwidth rows without any change of the loop.
double loop_bandwidth(double gain, double carry, double reference_hz)
{
    return reference_hz * std::log(1 / dominant_root(gain, carry)) / two_pi;
}

double loop_bandwidth(double gain, double reference_hz)
{
    return loop_bandwidth(gain, 0, reference_hz);
}

LockPoint lock_point(const LineModel& line, const PumpModel& pump,
                     const LoopParameters& parameters, int band, int ratio)
{
    std::optional<double> vctrl = vctrl_for_lock(line, parameters, band, ratio);
    if (!vctrl)
        throw MeasureError("band " + std::to_string(band) + " does not reach "
                           + format_number(ratio * parameters.reference_hz / 1e9)
                           + " GHz at any vctrl");

    LockPoint point;
    point.vctrl = *vctrl;
    point.kline = line_sensitivity(line, band, *vctrl);
    point.icp   = (pump.up(*vctrl) + pump.down(*vctrl)) / 2;
    point.gain  = loop_gain(1 / parameters.reference_hz, point.kline, point.icp,
                            parameters.cloop);
    point.carry = parameters.carry[band];
    point.bandwidth = loop_bandwidth(point.gain, point.carry, parameters.reference_hz);
    return point;
}

std::size_t index_of_largest(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("no value to pick the largest of");
    std::size_t best = 0;
    for (std::size_t index = 1; index < values.size(); ++index)
        if (values[index] > values[best])
            best = index;
    return best;
}

std::size_t index_of_smallest(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("no value to pick the smallest of");
    std::size_t best = 0;
    for (std::size_t index = 1; index < values.size(); ++index)
        if (values[index] < values[best])
            best = index;
    return best;
}
