// ==============================================================================
// gain.hpp    Lock point, loop gain and bandwidth
// ==============================================================================

#pragma once

#include "analog.hpp"

#include <optional>
#include <vector>

struct LockPoint {
    double vctrl     = 0;  // V
    double kline     = 0;  // 1/V, -(dT/dvctrl) / T
    double icp       = 0;  // A, mean of up and down
    double gain      = 0;  // G
    double carry     = 0;  // c of the band
    double bandwidth = 0;  // Hz
};

// vctrl at which the band's period equals the given one, the nearest to near
// where the curve crosses it more than once
std::optional<double> vctrl_for_period(const LineModel& line, int band, double period,
                                       double near);

// vctrl at which N periods of the band last one reference period
std::optional<double> vctrl_for_lock(const LineModel& line, const LoopParameters& parameters,
                                     int band, int ratio);

double line_sensitivity(const LineModel& line, int band, double vctrl);
double loop_gain(double reference_period, double kline, double icp, double cloop);

// Dominant root of z^2 - (1 + c - G) z + c = 0, the characteristic equation
// of e(k+1) = (1 + c - G) e(k) - c e(k-1)
double dominant_root(double gain, double carry);
double loop_bandwidth(double gain, double carry, double reference_hz);
double loop_bandwidth(double gain, double reference_hz);

LockPoint lock_point(const LineModel& line, const PumpModel& pump,
                     const LoopParameters& parameters, int band, int ratio);

// Index of the largest and the smallest value, the first one on a tie
std::size_t index_of_largest(const std::vector<double>& values);
std::size_t index_of_smallest(const std::vector<double>& values);
