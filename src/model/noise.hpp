// ==============================================================================
// noise.hpp    Random-jitter estimate from sensitivities and device noise
// ==============================================================================

#pragma once

#include "jitter.hpp"

#include <cstdint>
#include <vector>

// ---- Impulse sensitivity -------------------------------------------------------

struct Kick {
    double time;    // s, centre of the pulse
    double charge;  // C, into the kicked node
};

struct KickResponse {
    double phase;   // of the period, after the rising clock edge before the kick
    double charge;  // C
    double shift;   // s, positive when the later edges come late
};

struct Sensitivity {
    std::vector<double> phase;  // rising, from the kicks of the smallest charge
    std::vector<double> value;  // s/C
    double charge    = 0;       // C, of those kicks
    double period    = 0;       // s
    double rms       = 0;       // s/C
    double mean      = 0;       // s/C
    double linearity   = 0;     // rms misfit of the larger kicks, of rms
    double large_ratio = 0;     // their sensitivity over the small kicks', fitted
    double pair_gap    = 0;     // largest phase gap of a pair, of a period
};

// Crossings of a level by linear interpolation, rising or falling
std::vector<double> level_crossings(const std::vector<double>& time,
                                    const std::vector<double>& values, double level,
                                    bool rising);

// Each kick's shift from straight lines through the two rising edges up to
// the kick and the second and third edges after it, both taken at the kick.
// The first edge after the kick is skipped while the ring's swing recovers.
// Kicks that lack those edges, or another kick among them, are an error.
std::vector<KickResponse> kick_responses(const std::vector<double>& edges,
                                         const std::vector<Kick>& kicks);

// The sensitivity over one period from the smallest kicks. Each larger kick
// is compared with the small kick before it, which must lie within 0.02 of
// a period of its phase, as the rms misfit of the two sensitivities over
// the rms sensitivity and as the least-squares ratio of the larger kicks'
// sensitivity to the small ones', 1 when the shift is linear in the charge,
// which must lie within 0.8 to 1.25. Needs 8 small kicks at least, and a
// small kick before the first larger.
Sensitivity impulse_sensitivity(const std::vector<KickResponse>& responses);

// Linear in phase between the samples, across the period's end too
double periodic_interpolate(const std::vector<double>& phase, const std::vector<double>& value,
                            double at);

// ---- Noise spectra -------------------------------------------------------------

// One-sided density as flicker / f + white, in the source's unit squared per Hz
struct NoiseFit {
    double flicker = 0;
    double white   = 0;
    double density(double frequency) const { return flicker / frequency + white; }
    double corner() const { return white > 0 ? flicker / white : 0; }
};

// Fit through the density at 10 kHz and at 100 MHz, interpolated in log-log
// between the points; a negative flicker part is taken as none
NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density);

// Fractional frequency noise of the free-running line from one stage's noise
// current at points along the cycle: white stages <h^2 S_w>, flicker
// stages <h sqrt(S_f)>^2, the cycle means taken over the sensitivity's phases
NoiseFit line_frequency_noise(const Sensitivity& sensitivity,
                              const std::vector<double>& point_phase,
                              const std::vector<NoiseFit>& point_noise, int stages);

// L(f) of a free-running oscillator with that frequency noise, dBc/Hz
double free_phase_noise(const NoiseFit& frequency_noise, double carrier, double offset);

// Timing noise of one edge of a gate: the noise charge over the edge's half
// swing, (vdd / 2) / slope, divided by the charging current
struct EdgeNoise {
    double variance = 0;  // s^2, white part of each edge
    double flicker  = 0;  // s^2, the edge time's density is flicker / f
};
EdgeNoise gate_edge_noise(const NoiseFit& current, double held_current, double slope, double vdd);
EdgeNoise operator+(const EdgeNoise& a, const EdgeNoise& b);

// ---- Loop ------------------------------------------------------------------------

// One-sided density of a sequence at its own rate, white + flicker / f, s^2/Hz
struct SequenceNoise {
    double white   = 0;
    double flicker = 0;
    bool empty() const { return white == 0 && flicker == 0; }
};

struct LoopNoise {
    int    ratio   = 0;
    double period  = 0;  // s, output
    double gain    = 0;  // G
    double carry   = 0;  // c
    SequenceNoise increment;  // added to each output period, at f0
    SequenceNoise pfd;        // PFD-referred error of each comparison, at f_ref
    SequenceNoise reference;  // each reference edge, injected and compared, at f_ref
    SequenceNoise edge;       // each output edge after the loop, at f0
};

// Gaussian sequence of a power-of-two length with the given density
std::vector<double> colored_noise(const SequenceNoise& noise, double rate, std::size_t length,
                                  std::uint64_t seed);

// Time error of every output edge over cycles reference periods. Each
// injection starts the ring at the reference edge plus c times the last
// error, the PFD sees the own Nth edge against the reference edge, and each
// comparison moves every later period by -(G / N) times its error.
std::vector<double> output_time_noise(const LoopNoise& loop, std::size_t cycles,
                                      std::uint64_t seed);

// Welch estimate, Hann windows of segment samples overlapped by half, as
// L(f) in dBc/Hz of the carrier 1 / period, one point a bin
std::vector<PhaseNoisePoint> phase_noise_of(const std::vector<double>& time_noise,
                                            double period, std::size_t segment);
