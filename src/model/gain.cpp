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

double loop_bandwidth(double gain, double reference_hz)
{
    if (!(gain > 0 && gain < 1))
        throw MeasureError("loop gain " + format_number(gain)
                           + " is outside 0 to 1, where the loop settles without overshoot");
    return reference_hz * std::log(1 / (1 - gain)) / two_pi;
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
    point.bandwidth = loop_bandwidth(point.gain, parameters.reference_hz);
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
