// ==============================================================================
// test_waveform.cpp    Tests of crossings and span statistics
// ==============================================================================

#include "check.hpp"
#include "waveform.hpp"

#include <cmath>

void test_waveform(Check& check)
{
    // ---- Crossings of a sampled sine -------------------------------------------
    // 1 GHz about 0.35 V with 0.35 V amplitude, sampled every 7 ps. The
    // threshold at 0.525 V is crossed rising at 1/12 ns and falling at 5/12 ns
    // of each period.
    const double pi = std::acos(-1.0);
    std::vector<double> time, sine;
    for (int step = 0; step <= 1430; ++step) {
        double t = step * 7e-12;
        time.push_back(t);
        sine.push_back(0.35 + 0.35 * std::sin(2 * pi * 1e9 * t));
    }
    std::vector<double> rising  = crossings(time, sine, 0.525, Edge::rising);
    std::vector<double> falling = crossings(time, sine, 0.525, Edge::falling);
    check.equal("sine rising count", rising.size(), 10);
    check.equal("sine falling count", falling.size(), 10);
    check.near("sine first rising", rising[0], 1e-9 / 12, 0.05e-12);
    check.near("sine last rising", rising[9], 9e-9 + 1e-9 / 12, 0.05e-12);
    check.near("sine first falling", falling[0], 5e-9 / 12, 0.05e-12);
    check.equal("no crossing above the swing", crossings(time, sine, 0.8, Edge::rising).size(), 0);

    // ---- Crossing on a ramp with a sample at the threshold --------------------
    std::vector<double> ramp_time{0, 1, 2, 3, 4};
    std::vector<double> ramp{0, 0.35, 0.7, 0.35, 0};
    std::vector<double> up   = crossings(ramp_time, ramp, 0.35, Edge::rising);
    std::vector<double> down = crossings(ramp_time, ramp, 0.35, Edge::falling);
    check.equal("ramp rising once", up.size(), 1);
    check.equal("ramp falling once", down.size(), 1);
    check.near("ramp rising at the sample", up[0], 1, 1e-15);
    check.near("ramp falling after the sample", down[0], 3, 1e-15);

    // ---- Interpolation ---------------------------------------------------------
    std::vector<double> scale{0, 1, 3};
    std::vector<double> values{0, 10, 40};
    check.near("interpolate inside", interpolate(scale, values, 2), 25, 1e-12);
    check.near("interpolate at a point", interpolate(scale, values, 1), 10, 1e-12);
    check.near("interpolate below", interpolate(scale, values, -1), 0, 0);
    check.near("interpolate above", interpolate(scale, values, 5), 40, 0);

    // ---- Nearest edge ----------------------------------------------------------
    std::vector<double> edges{1, 2, 4};
    check.equal("nearest below", nearest_index(edges, 2.9), 1);
    check.equal("nearest above", nearest_index(edges, 3.1), 2);
    check.equal("nearest tie takes the earlier", nearest_index(edges, 3.0), 1);
    check.equal("nearest before all", nearest_index(edges, -5), 0);
    check.equal("nearest after all", nearest_index(edges, 9), 2);

    // ---- Integral and minimum over a span -------------------------------------
    std::vector<double> line_time, line;
    for (int step = 0; step <= 10; ++step) {
        line_time.push_back(step);
        line.push_back(step);
    }
    check.near("integral between samples", integral(line_time, line, 2.5, 7.5), 25, 1e-12);
    check.near("integral on samples", integral(line_time, line, 0, 10), 50, 1e-12);

    std::vector<double> dip(11, 1.0);
    dip[5] = -1;
    check.near("minimum holds the dip", minimum(line_time, dip, 0, 10), -1, 0);
    check.near("minimum after the dip", minimum(line_time, dip, 6, 10), 1, 0);
    check.near("minimum at an interpolated end", minimum(line_time, dip, 5.5, 10), 0, 1e-12);
}
