// ==============================================================================
// jitter.hpp    Random jitter from integrated phase noise
// ==============================================================================

#pragma once

#include <vector>

// Single-sideband phase noise at one offset from the carrier
struct PhaseNoisePoint {
    double offset;  // Hz
    double level;   // dBc/Hz
};

// Output phase noise by source, each already shaped by the injection and
// the loop, as the noise estimate delivers them
struct JitterSources {
    double carrier = 0;  // Hz
    std::vector<PhaseNoisePoint> line;
    std::vector<PhaseNoisePoint> pump;
    std::vector<PhaseNoisePoint> reference_path;
    std::vector<PhaseNoisePoint> buffer;
};

// RMS jitter in seconds of one curve between two offsets. The curve is taken
// as a power law between its points, and integrating outside it is an error.
double integrated_jitter(const std::vector<PhaseNoisePoint>& curve, double carrier,
                         double low, double high);

// Root sum of squares of the sources over the same offsets
double random_jitter(const JitterSources& sources, double low, double high);
