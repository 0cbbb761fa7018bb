// ==============================================================================
// waveform.hpp    Crossings and sampled-signal arithmetic
// ==============================================================================

#pragma once

#include <cstddef>
#include <vector>

enum class Edge { rising, falling };

// Times at which values pass threshold in the given direction, by linear
// interpolation between the two samples around each crossing.
std::vector<double> crossings(const std::vector<double>& time,
                              const std::vector<double>& values,
                              double threshold, Edge edge);

// Linear interpolation on an increasing scale, held at the end values
// outside it.
double interpolate(const std::vector<double>& scale,
                   const std::vector<double>& values, double at);

std::size_t nearest_index(const std::vector<double>& sorted, double at);

double integral(const std::vector<double>& time, const std::vector<double>& values,
                double from, double to);
double minimum(const std::vector<double>& time, const std::vector<double>& values,
               double from, double to);
