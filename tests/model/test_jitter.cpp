// ==============================================================================
// test_jitter.cpp    Tests of the phase-noise integral
// ==============================================================================

#include "check.hpp"

#include "jitter.hpp"

void test_jitter(Check& check)
{
    const double carrier = 4.5e9;

    // Flat -120 dBc/Hz over 1 to 125 MHz: sqrt(2e-12 124e6) / (2 pi 4.5 GHz)
    std::vector<PhaseNoisePoint> flat{{1e5, -120}, {1e9, -120}};
    check.near("flat curve", integrated_jitter(flat, carrier, 1e6, 125e6) * 1e12, 0.556972, 1e-5);

    // 1/f^2 from -100 dBc/Hz at 1 MHz: area 100 (1/1e6 - 1/1e8)
    std::vector<PhaseNoisePoint> falling{{1e6, -100}, {1e7, -120}, {1e8, -140}};
    check.near("1/f^2 curve", integrated_jitter(falling, carrier, 1e6, 1e8) * 1e12, 0.497669, 1e-5);

    // Two equal sources add as a root sum of squares
    JitterSources sources;
    sources.carrier = carrier;
    sources.line = flat;
    sources.pump = flat;
    check.near("two sources", random_jitter(sources, 1e6, 125e6) * 1e12, 0.556972 * 1.41421356, 1e-5);

    check.fails("curve short of the band", [&] { integrated_jitter(falling, carrier, 1e6, 125e6); },
                "does not span");
    check.fails("offsets not rising",
                [&] { integrated_jitter({{1e6, -100}, {1e6, -110}}, carrier, 1e6, 1e6 + 1); },
                "must be positive and increase");
    check.fails("no source", [&] { random_jitter(JitterSources{carrier, {}, {}, {}, {}}, 1e6, 125e6); },
                "no phase-noise source");
}
