// ==============================================================================
// test_jitter.cpp    Tests of the phase-noise integral
// ==============================================================================

#include "check.hpp"

#include "cli.hpp"
#include "jitter.hpp"
#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <random>
#include <sstream>

namespace {

constexpr double two_pi = 6.283185307179586;

// ==============================================================================
// Impulse sensitivity
// ==============================================================================

// A known sensitivity, positive where a kick delays the later edges
double known_sensitivity(double phase) { return 1e4 * std::sin(two_pi * phase) + 3e3; }

// Rising edges of a 200 ps clock, each kick moving every later edge by its
// sensitivity times its charge, with kicks every three periods
void kick_run(int small, int large, double charge, std::vector<double>& edges,
              std::vector<Kick>& kicks)
{
    const double period = 200e-12;
    std::vector<std::pair<double, double>> plan;  // phase, charge
    for (int k = 0; k < small; ++k) {
        plan.push_back({(k + 0.3) / small, charge});
        if (k % 4 == 1 && large-- > 0)
            plan.push_back({(k + 0.3) / small, 2 * charge});
    }
    double offset = 0;
    std::size_t next = 0;
    for (int edge = 0; edge < int(plan.size()) * 3 + 6; ++edge) {
        edges.push_back(edge * period + offset);
        if (edge >= 2 && (edge - 2) % 3 == 0 && next < plan.size()) {
            double time = edges.back() + plan[next].first * period;
            kicks.push_back({time, plan[next].second});
            offset += known_sensitivity(plan[next].first) * plan[next].second;
            ++next;
        }
    }
}

void test_sensitivity(Check& check)
{
    // Crossings of a triangle, rising and falling apart
    std::vector<double> time{0, 1, 2, 3, 4}, values{0, 1, 0, 1, 0};
    auto rising = level_crossings(time, values, 0.25, true);
    auto falling = level_crossings(time, values, 0.25, false);
    check.equal("rising crossings", long(rising.size()), 2);
    check.near("first rising crossing", rising.at(0), 0.25, 1e-12);
    check.near("first falling crossing", falling.at(0), 1.75, 1e-12);
    check.fails("time not rising", [] { level_crossings({0, 1, 1}, {0, 1, 0}, 0.5, true); },
                "does not increase");

    // Sensitivity read back from a kicked clock
    std::vector<double> edges;
    std::vector<Kick> kicks;
    kick_run(16, 4, 50e-18, edges, kicks);
    Sensitivity sensitivity = impulse_sensitivity(kick_responses(edges, kicks));
    check.equal("small kicks", long(sensitivity.phase.size()), 16);
    check.near("charge of the small kicks", sensitivity.charge, 50e-18, 1e-24);
    check.near("sensitivity at its peak phase",
               periodic_interpolate(sensitivity.phase, sensitivity.value, 4.3 / 16),
               known_sensitivity(4.3 / 16), 1e-3 * 1e4);
    check.near("sensitivity at a delaying phase is positive",
               periodic_interpolate(sensitivity.phase, sensitivity.value, 2.3 / 16),
               known_sensitivity(2.3 / 16), 1e-3 * 1e4);
    check.near("rms sensitivity", sensitivity.rms, std::sqrt(0.5e8 + 9e6), 0.02 * 7.7e3);
    check.near("mean sensitivity", sensitivity.mean, 3e3, 0.02 * 3e3);
    check.truth("a linear shift keeps the linearity misfit small", sensitivity.linearity < 0.01);
    check.near("a linear shift gives a ratio of 1", sensitivity.large_ratio, 1, 0.01);

    // A large kick that moves twice as much as linear shows as misfit
    std::vector<double> bent_edges;
    std::vector<Kick> bent_kicks;
    kick_run(16, 4, 50e-18, bent_edges, bent_kicks);
    std::vector<KickResponse> bent = kick_responses(bent_edges, bent_kicks);
    for (auto& response : bent)
        if (response.charge > 60e-18)
            response.shift *= 2;
    check.fails("a shift twice the linear one", [&] { impulse_sensitivity(bent); },
                "2 times the small kicks' at the same phases");
    std::vector<KickResponse> slight = kick_responses(bent_edges, bent_kicks);
    for (auto& response : slight)
        if (response.charge > 60e-18)
            response.shift *= 1.2;
    check.truth("a slight nonlinearity shows as misfit", impulse_sensitivity(slight).linearity > 0.05);
    check.near("a shift 1.2 times the linear one gives its ratio", impulse_sensitivity(slight).large_ratio,
               1.2, 0.01);

    check.fails("kicks too close",
                [&] { kick_responses(edges, {{edges[5] + 1e-12, 5e-17}, {edges[6] + 1e-12, 5e-17}}); },
                "too close");
    check.fails("kick without edges after it",
                [&] { kick_responses(edges, {{edges.back() - 1e-12, 5e-17}}); }, "lacks two");
    check.near("pairs at the same phase", sensitivity.pair_gap, 0, 1e-9);

    // A larger kick is judged against its own small kick, never a neighbour
    std::vector<KickResponse> moved = kick_responses(edges, kicks);
    for (auto& response : moved)
        if (response.charge > 60e-18)
            response.phase = std::fmod(response.phase + 0.03, 1.0);
    check.fails("a pair apart in phase", [&] { impulse_sensitivity(moved); },
                "of a period from the phase of its small kick");
    std::vector<KickResponse> leading = kick_responses(edges, kicks);
    std::rotate(leading.begin(), leading.begin() + 2, leading.end());
    check.equal("a larger kick leads the list", leading.front().charge > 60e-18, true);
    check.fails("a larger kick first", [&] { impulse_sensitivity(leading); }, "before any small kick");

    std::vector<KickResponse> few(bent.begin(), bent.begin() + 6);
    check.fails("too few small kicks", [&] { impulse_sensitivity(few); }, "needs 8");
}

// ==============================================================================
// Noise spectra
// ==============================================================================

void test_spectra(Check& check)
{
    std::vector<double> frequency, density;
    for (int k = 0; k <= 35; ++k) {
        frequency.push_back(1e3 * std::pow(10, k / 5.0));
        density.push_back(1e-20 / frequency.back() + 1e-24);
    }
    NoiseFit fit = fit_noise(frequency, density);
    check.near("flicker part", fit.flicker, 1e-20, 1e-23);
    check.near("white part", fit.white, 1e-24, 1e-27);
    check.near("flicker corner", fit.corner(), 1e4, 10);

    std::vector<double> short_frequency(frequency.begin(), frequency.begin() + 20);
    std::vector<double> short_density(density.begin(), density.begin() + 20);
    check.fails("spectrum short of 100 MHz", [&] { fit_noise(short_frequency, short_density); },
                "must span");
    std::vector<double> garbled = density;
    garbled[7] = -1e-20;
    check.fails("negative density", [&] { fit_noise(frequency, garbled); }, "not positive");

    // Cycle means of the line's frequency noise, for 9 stages
    Sensitivity flat;
    Sensitivity sine;
    for (int k = 0; k < 64; ++k) {
        flat.phase.push_back(k / 64.0);
        flat.value.push_back(2e4);
        sine.phase.push_back(k / 64.0);
        sine.value.push_back(2e4 * std::sin(two_pi * k / 64.0));
    }
    std::vector<double> phases{0.1, 0.3, 0.6, 0.8};
    std::vector<NoiseFit> noise(4, NoiseFit{1e-18, 1e-24});
    NoiseFit line = line_frequency_noise(flat, phases, noise, 9);
    check.near("white line noise, flat sensitivity", line.white, 9 * 4e8 * 1e-24, 1e-3 * 3.6e-15);
    check.near("flicker line noise, flat sensitivity", line.flicker, 9 * 4e8 * 1e-18, 1e-3 * 3.6e-9);
    NoiseFit sine_line = line_frequency_noise(sine, phases, noise, 9);
    check.near("white line noise, sine sensitivity", sine_line.white, 9 * 2e8 * 1e-24, 1e-2 * 1.8e-15);
    check.truth("flicker cancels over a sine sensitivity", sine_line.flicker < 1e-4 * line.flicker);
    check.fails("too few noise points",
                [&] { line_frequency_noise(flat, {0.1, 0.5}, {noise[0], noise[1]}, 9); }, "4 points");

    // L(f) of white frequency noise: (f0 / f)^2 S_y / 2
    check.near("free-running phase noise", free_phase_noise(NoiseFit{0, 1e-16}, 4.5e9, 1e6),
               10 * std::log10(4500.0 * 4500.0 * 1e-16 / 2), 1e-9);

    // One gate: noise charge over a 10 ps half swing at 50 uA
    EdgeNoise edge = gate_edge_noise(NoiseFit{1e-18, 1e-22}, -50e-6, 0.35 / 10e-12, 0.7);
    check.near("gate edge variance", edge.variance, 1e-22 * 10e-12 / (2 * 2.5e-9), 1e-30);
    check.near("gate edge flicker", edge.flicker, 1e-18 * 1e-22 / 2.5e-9, 1e-35);
    check.fails("gate without current", [] { gate_edge_noise(NoiseFit{}, 0, 1e10, 0.7); },
                "needs its current");
}

// ==============================================================================
// Loop
// ==============================================================================

double variance_of(const std::vector<double>& values)
{
    double mean = 0, squares = 0;
    for (double value : values)
        mean += value / values.size();
    for (double value : values)
        squares += (value - mean) * (value - mean) / values.size();
    return squares;
}

void test_loop_noise(Check& check)
{
    // White sequence: variance is density times rate over 2
    std::vector<double> white = colored_noise(SequenceNoise{2e-30, 0}, 1e9, 1 << 16, 7);
    check.near("white sequence variance", variance_of(white), 1e-21, 0.03e-21);
    check.fails("length not a power of two",
                [] { colored_noise(SequenceNoise{1, 0}, 1, 1000, 1); }, "power of two");

    // White edge noise of 1 ps rms at 4.5 GHz, integrated from 1 to 125 MHz:
    // sqrt(2 sigma^2 / f0 * 124 MHz)
    const double period = 1 / 4.5e9;
    std::mt19937_64 random(3);
    std::normal_distribution<double> gauss(0.0, 1e-12);
    std::vector<double> edges(1 << 19);
    for (double& edge : edges)
        edge = gauss(random);
    auto curve = phase_noise_of(edges, period, 16384);
    check.near("white edge jitter over 1 to 125 MHz",
               integrated_jitter(curve, 4.5e9, 1e6, 125e6) * 1e12,
               std::sqrt(2 * 1e-24 * period * 124e6) * 1e12, 0.03 * 0.2348);

    // The same through the loop as buffer noise passes unchanged
    LoopNoise loop;
    loop.ratio  = 18;
    loop.period = period;
    loop.gain   = 0.3;
    loop.edge   = {2 * 1e-24 * period, 0};
    auto buffered = phase_noise_of(output_time_noise(loop, 1 << 14, 5), period, 16384);
    check.near("buffer noise after the loop", integrated_jitter(buffered, 4.5e9, 1e6, 125e6) * 1e12,
               0.2348, 0.03 * 0.2348);

    // PFD-referred noise z through the loop: e(k+2) = (1 - G) e(k+1) - G z,
    // var e = G^2 var z / (1 - (1 - G)^2), and each edge n of a cycle is
    // n e / N late, so the mean variance is var e (N - 1)(2N - 1) / (6 N^2)
    const double reference_rate = 250e6, sigma = 1e-12;
    for (double gain : {0.3, 0.6}) {
        LoopNoise pump;
        pump.ratio  = 18;
        pump.period = period;
        pump.gain   = gain;
        pump.pfd    = {2 * sigma * sigma / reference_rate, 0};
        double error = gain * gain * sigma * sigma / (1 - (1 - gain) * (1 - gain));
        double expected = error * 17 * 35 / (6.0 * 18 * 18);
        std::string name = "pump noise through the loop at G = " + std::to_string(gain).substr(0, 3);
        check.near(name.c_str(), variance_of(output_time_noise(pump, 1 << 15, 11)) / expected, 1, 0.04);
    }

    // The injection restarts the line's walk at each reference edge: with no
    // loop gain to speak of, edge n of a cycle has walked n increments
    LoopNoise walk;
    walk.ratio     = 18;
    walk.period    = period;
    walk.gain      = 1e-9;
    walk.increment = {2 * sigma * sigma / 4.5e9, 0};
    check.near("line walk restarted by the injection",
               variance_of(output_time_noise(walk, 1 << 14, 13)) / (sigma * sigma * 17 / 2.0), 1, 0.04);
    LoopNoise carried = walk;
    carried.carry = 0.5;
    check.truth("a carry keeps part of the walk",
                variance_of(output_time_noise(carried, 1 << 14, 13))
                    > 1.1 * variance_of(output_time_noise(walk, 1 << 14, 13)));

    check.fails("loop gain out of range",
                [&] { LoopNoise bad = walk; bad.gain = 2.5; output_time_noise(bad, 16, 1); }, "(0, 2)");
    check.fails("record shorter than a segment", [&] { phase_noise_of(edges, period, 1 << 20); },
                "no longer than the record");
}

// ==============================================================================
// Command line
// ==============================================================================

int run_words(const std::vector<std::string>& words, std::string& err)
{
    std::vector<const char*> argv{"pelmodel"};
    for (const auto& word : words)
        argv.push_back(word.c_str());
    std::ostringstream out, errors;
    int status = run_pelmodel(int(argv.size()), argv.data(), out, errors);
    err = errors.str();
    return status;
}

void test_jitter_command(Check& check)
{
    std::vector<std::string> common{
        "--ratio", "18", "--band", "10", "--line", check.case_path("model_line.dat"),
        "--pump", check.case_path("model_pump.dat"), "--vdd", "0.7", "--cloop", "0.69e-12",
        "--leakage", "0", "--kick-plan", check.case_path("jitter_kick_plan.dat"),
        "--stage-points", check.case_path("jitter_kick_plan.dat"),
        "--spectra", check.case_path("jitter_kick_plan.dat"),
        "--gates", check.case_path("jitter_kick_plan.dat")};

    std::string err;
    std::vector<std::string> missing{"jitter", "--kicks", check.case_path("no_such_file.dat")};
    missing.insert(missing.end(), common.begin(), common.end());
    check.equal("missing kick run", run_words(missing, err), 2);
    check.truth("missing kick run is named", err.find("cannot open") != std::string::npos);

    std::vector<std::string> garbled{"jitter", "--kicks", check.case_path("non_numeric.dat")};
    garbled.insert(garbled.end(), common.begin(), common.end());
    check.equal("garbled kick run", run_words(garbled, err), 2);

    check.equal("jitter-points without a kick plan",
                run_words({"jitter-points", "--kicks", check.case_path("small.dat"), "--vdd", "0.7",
                           "--points", "8"}, err), 2);
}

}  // namespace

void test_jitter(Check& check)
{
    test_sensitivity(check);
    test_spectra(check);
    test_loop_noise(check);
    test_jitter_command(check);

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
