// ==============================================================================
// pump.cpp    Charge-pump current mismatch and output resistance
// ==============================================================================

#include "pump.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>

namespace {

// Sweep ends are allowed this far inside the window, for rounding in the
// written voltages.
constexpr double edge_tolerance = 1e-6;

struct Sample {
    double vctrl;
    double up;
    double down;
};

double mismatch_pct(const Sample& sample)
{
    if (!(sample.up + sample.down > 0))
        throw MeasureError("iup and idn are both zero at vctrl "
                           + format_number(sample.vctrl) + " V");
    return std::fabs(sample.up - sample.down) / ((sample.up + sample.down) / 2) * 100;
}

// Least-squares slope of current against vctrl
template <typename Current>
double slope(const std::vector<Sample>& samples, Current current)
{
    double mean_v = 0, mean_i = 0;
    for (const Sample& sample : samples) {
        mean_v += sample.vctrl;
        mean_i += current(sample);
    }
    mean_v /= samples.size();
    mean_i /= samples.size();

    double covariance = 0, variance = 0;
    for (const Sample& sample : samples) {
        covariance += (sample.vctrl - mean_v) * (current(sample) - mean_i);
        variance   += (sample.vctrl - mean_v) * (sample.vctrl - mean_v);
    }
    return covariance / variance;
}

}  // namespace

PumpFigures measure_pump(const Table& table, const PumpWindow& window)
{
    const std::vector<double>& vctrl = table.scale();
    std::vector<double> up   = table.column("iup");
    std::vector<double> down = table.column("idn");
    require_increasing(vctrl, "vctrl");
    if (!(window.high > window.low))
        throw MeasureError("empty window " + format_number(window.low) + " to "
                           + format_number(window.high) + " V");

    for (double& current : up)
        current = std::fabs(current);
    for (double& current : down)
        current = std::fabs(current);

    // Window coverage
    if (vctrl.front() > window.low + edge_tolerance
        || vctrl.back() < window.high - edge_tolerance)
        throw MeasureError("vctrl runs " + format_number(vctrl.front()) + " to "
                           + format_number(vctrl.back()) + " V and does not cover "
                           + format_number(window.low) + " to "
                           + format_number(window.high) + " V");
    std::size_t inside = std::count_if(vctrl.begin(), vctrl.end(), [&](double v) {
        return v >= window.low - edge_tolerance && v <= window.high + edge_tolerance;
    });
    if (inside < 3)
        throw MeasureError(std::to_string(inside) + " points between "
                           + format_number(window.low) + " and "
                           + format_number(window.high) + " V, 3 needed");

    // Window samples with interpolated ends
    auto sample_at = [&](double v) {
        return Sample{v, interpolate(vctrl, up, v), interpolate(vctrl, down, v)};
    };
    std::vector<Sample> samples{sample_at(window.low)};
    for (std::size_t row = 0; row < vctrl.size(); ++row)
        if (vctrl[row] > window.low && vctrl[row] < window.high)
            samples.push_back({vctrl[row], up[row], down[row]});
    samples.push_back(sample_at(window.high));

    PumpFigures figures;
    for (const Sample& sample : samples)
        figures.mismatch_pct = std::max(figures.mismatch_pct, mismatch_pct(sample));

    double up_slope   = slope(samples, [](const Sample& sample) { return sample.up; });
    double down_slope = slope(samples, [](const Sample& sample) { return sample.down; });
    figures.rout_up   = 1 / std::fabs(up_slope);
    figures.rout_down = 1 / std::fabs(down_slope);

    Sample centre   = sample_at((window.low + window.high) / 2);
    figures.iup_mid = centre.up;
    figures.idn_mid = centre.down;
    return figures;
}
