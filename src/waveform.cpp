// ==============================================================================
// waveform.cpp    Crossings and sampled-signal arithmetic
// ==============================================================================

#include "waveform.hpp"

#include <algorithm>
#include <utility>

namespace {

using Point = std::pair<double, double>;

// Samples strictly inside (from, to) with the interpolated ends around them
std::vector<Point> clipped(const std::vector<double>& time,
                           const std::vector<double>& values, double from, double to)
{
    std::vector<Point> points{{from, interpolate(time, values, from)}};
    auto first = std::upper_bound(time.begin(), time.end(), from);
    for (auto sample = first; sample != time.end() && *sample < to; ++sample)
        points.emplace_back(*sample, values[sample - time.begin()]);
    points.emplace_back(to, interpolate(time, values, to));
    return points;
}

}  // namespace

// ---- Crossings ---------------------------------------------------------------

std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& values,
                              double threshold, Edge edge)
{
    std::vector<double> found;
    for (std::size_t row = 1; row < time.size(); ++row) {
        bool above_before = values[row - 1] >= threshold;
        bool above_after  = values[row] >= threshold;
        bool wanted = edge == Edge::rising ? !above_before && above_after
                                           : above_before && !above_after;
        if (!wanted)
            continue;
        double fraction = (threshold - values[row - 1]) / (values[row] - values[row - 1]);
        found.push_back(time[row - 1] + fraction * (time[row] - time[row - 1]));
    }
    return found;
}

// ---- Interpolation -----------------------------------------------------------

double interpolate(const std::vector<double>& scale,
                   const std::vector<double>& values, double at)
{
    if (at <= scale.front())
        return values.front();
    if (at >= scale.back())
        return values.back();

    std::size_t upper = std::upper_bound(scale.begin(), scale.end(), at) - scale.begin();
    std::size_t lower = upper - 1;
    double fraction = (at - scale[lower]) / (scale[upper] - scale[lower]);
    return values[lower] + fraction * (values[upper] - values[lower]);
}

std::size_t nearest_index(const std::vector<double>& sorted, double at)
{
    std::size_t upper = std::lower_bound(sorted.begin(), sorted.end(), at) - sorted.begin();
    if (upper == 0)
        return 0;
    if (upper == sorted.size())
        return upper - 1;
    return at - sorted[upper - 1] <= sorted[upper] - at ? upper - 1 : upper;
}

// ---- Span statistics ---------------------------------------------------------

double integral(const std::vector<double>& time, const std::vector<double>& values,
                double from, double to)
{
    std::vector<Point> points = clipped(time, values, from, to);
    double area = 0;
    for (std::size_t index = 1; index < points.size(); ++index)
        area += 0.5 * (points[index].second + points[index - 1].second)
              * (points[index].first - points[index - 1].first);
    return area;
}

double minimum(const std::vector<double>& time, const std::vector<double>& values,
               double from, double to)
{
    std::vector<Point> points = clipped(time, values, from, to);
    double lowest = points.front().second;
    for (const Point& point : points)
        lowest = std::min(lowest, point.second);
    return lowest;
}
