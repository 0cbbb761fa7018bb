// ==============================================================================
// noise.cpp    Random-jitter estimate from sensitivities and device noise
// ==============================================================================

#include "noise.hpp"

#include "table.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <random>

namespace {

constexpr double two_pi = 6.283185307179586;
constexpr int    cycle_grid = 1000;

// Largest phase gap of a larger kick from its small one, of a period. A
// small kick's own shift of 2 ps at the peak moves the pair by 0.9% at
// 4.5 GHz, while the 20 small kicks lie about 5% apart.
constexpr double pair_gap_limit = 0.02;

// Fitted ratio of the larger kicks' sensitivity to the small ones' beyond
// which the shift is taken as not linear in the charge
constexpr double large_ratio_low  = 0.8;
constexpr double large_ratio_high = 1.25;

// Least-squares line through (index, time), evaluated at one index
double line_at(const std::vector<double>& edges, std::size_t first, std::size_t count, double at)
{
    double mean_index = 0, mean_time = 0;
    for (std::size_t k = 0; k < count; ++k) {
        mean_index += double(first + k) / count;
        mean_time += edges[first + k] / count;
    }
    double numerator = 0, denominator = 0;
    for (std::size_t k = 0; k < count; ++k) {
        double di = double(first + k) - mean_index;
        numerator += di * (edges[first + k] - mean_time);
        denominator += di * di;
    }
    return mean_time + numerator / denominator * (at - mean_index);
}

double log_interpolate(const std::vector<double>& frequency, const std::vector<double>& density,
                       double at)
{
    for (std::size_t k = 1; k < frequency.size(); ++k)
        if (frequency[k] >= at) {
            double x = std::log(at / frequency[k - 1]) / std::log(frequency[k] / frequency[k - 1]);
            return std::exp(std::log(density[k - 1]) + x * std::log(density[k] / density[k - 1]));
        }
    throw MeasureError("a noise spectrum does not reach " + format_number(at) + " Hz");
}

bool power_of_two(std::size_t value) { return value > 0 && (value & (value - 1)) == 0; }

std::size_t next_power_of_two(std::size_t value)
{
    std::size_t length = 1;
    while (length < value)
        length <<= 1;
    return length;
}

// In place, radix 2; sign -1 forward, +1 inverse without the 1/n
void fft(std::vector<std::complex<double>>& data, int sign)
{
    std::size_t n = data.size();
    for (std::size_t i = 1, j = 0; i < n; ++i) {
        std::size_t bit = n >> 1;
        for (; j & bit; bit >>= 1)
            j ^= bit;
        j ^= bit;
        if (i < j)
            std::swap(data[i], data[j]);
    }
    for (std::size_t length = 2; length <= n; length <<= 1) {
        double angle = sign * two_pi / double(length);
        std::complex<double> step(std::cos(angle), std::sin(angle));
        for (std::size_t start = 0; start < n; start += length) {
            std::complex<double> twiddle(1, 0);
            for (std::size_t k = 0; k < length / 2; ++k) {
                std::complex<double> even = data[start + k];
                std::complex<double> odd  = data[start + k + length / 2] * twiddle;
                data[start + k]              = even + odd;
                data[start + k + length / 2] = even - odd;
                twiddle *= step;
            }
        }
    }
}

}  // namespace

// ==============================================================================
// Impulse sensitivity
// ==============================================================================

std::vector<double> level_crossings(const std::vector<double>& time,
                                    const std::vector<double>& values, double level, bool rising)
{
    if (time.size() != values.size() || time.size() < 2)
        throw MeasureError("a waveform needs two samples at least, with one value each");
    std::vector<double> found;
    for (std::size_t k = 1; k < time.size(); ++k) {
        if (!(time[k] > time[k - 1]))
            throw MeasureError("waveform time does not increase at " + format_number(time[k]));
        bool crossed = rising ? values[k - 1] < level && values[k] >= level
                              : values[k - 1] > level && values[k] <= level;
        if (crossed)
            found.push_back(time[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1])
                                              * (time[k] - time[k - 1]));
    }
    return found;
}

std::vector<KickResponse> kick_responses(const std::vector<double>& edges,
                                         const std::vector<Kick>& kicks)
{
    std::vector<KickResponse> responses;
    for (std::size_t index = 0; index < kicks.size(); ++index) {
        const Kick& kick = kicks[index];
        if (!(kick.charge > 0))
            throw MeasureError("a kick's charge must be positive");
        auto after = std::upper_bound(edges.begin(), edges.end(), kick.time);
        if (after - edges.begin() < 2 || edges.end() - after < 3)
            throw MeasureError("the kick at " + format_number(kick.time)
                               + " s lacks two clock edges before it or three after it");
        std::size_t last = (after - edges.begin()) - 1;
        double earliest = edges[last - 1], latest = edges[last + 3];
        for (std::size_t other = 0; other < kicks.size(); ++other)
            if (other != index && kicks[other].time > earliest && kicks[other].time < latest)
                throw MeasureError("the kicks at " + format_number(kick.time) + " and "
                                   + format_number(kicks[other].time)
                                   + " s are too close to read apart");

        double period = edges[last] - edges[last - 1];
        double at = last + (kick.time - edges[last]) / period;
        KickResponse response;
        response.phase  = (kick.time - edges[last]) / period;
        response.charge = kick.charge;
        response.shift  = line_at(edges, last + 2, 2, at) - line_at(edges, last - 1, 2, at);
        responses.push_back(response);
    }
    return responses;
}

double periodic_interpolate(const std::vector<double>& phase, const std::vector<double>& value,
                            double at)
{
    std::size_t n = phase.size();
    if (n == 0 || value.size() != n)
        throw MeasureError("periodic interpolation needs samples, one value each");
    at -= std::floor(at);
    if (n == 1)
        return value[0];
    auto upper = std::upper_bound(phase.begin(), phase.end(), at);
    std::size_t high = upper - phase.begin();
    double p0, p1, v0, v1;
    if (high == 0 || high == n) {
        p0 = phase[n - 1] - (high == 0 ? 1 : 0);
        p1 = phase[0] + (high == n ? 1 : 0);
        v0 = value[n - 1];
        v1 = value[0];
    } else {
        p0 = phase[high - 1];
        p1 = phase[high];
        v0 = value[high - 1];
        v1 = value[high];
    }
    if (!(p1 > p0))
        return v0;
    return v0 + (v1 - v0) * (at - p0) / (p1 - p0);
}

Sensitivity impulse_sensitivity(const std::vector<KickResponse>& responses)
{
    if (responses.empty())
        throw MeasureError("no kick responses");
    double smallest = responses.front().charge;
    for (const auto& response : responses)
        smallest = std::min(smallest, response.charge);

    // Each larger kick pairs with the small kick before it, which the plan
    // puts a whole number of the line's periods earlier, at the same phase
    std::vector<KickResponse> small, large, partner;
    for (const auto& response : responses) {
        if (response.charge < smallest * 1.001) {
            small.push_back(response);
            continue;
        }
        if (small.empty())
            throw MeasureError("a larger kick comes before any small kick to pair with");
        large.push_back(response);
        partner.push_back(small.back());
    }
    if (small.size() < 8)
        throw MeasureError("the sensitivity needs 8 kicks of the smallest charge, there are "
                           + std::to_string(small.size()));
    if (large.empty())
        throw MeasureError("no larger kick checks the sensitivity's linearity");
    std::sort(small.begin(), small.end(),
              [](const KickResponse& a, const KickResponse& b) { return a.phase < b.phase; });

    Sensitivity sensitivity;
    sensitivity.charge = smallest;
    for (const auto& response : small) {
        if (!(response.phase >= 0 && response.phase < 1))
            throw MeasureError("a kick's phase lies outside its period");
        sensitivity.phase.push_back(response.phase);
        sensitivity.value.push_back(response.shift / response.charge);
    }

    double sum = 0, squares = 0;
    for (int k = 0; k < cycle_grid; ++k) {
        double h = periodic_interpolate(sensitivity.phase, sensitivity.value, (k + 0.5) / cycle_grid);
        sum += h;
        squares += h * h;
    }
    sensitivity.mean = sum / cycle_grid;
    sensitivity.rms  = std::sqrt(squares / cycle_grid);
    if (!(sensitivity.rms > 0))
        throw MeasureError("the kicks moved no edge");

    double misfit = 0, product = 0, norm = 0;
    for (std::size_t k = 0; k < large.size(); ++k) {
        const KickResponse& response = large[k];
        double apart = std::fabs(partner[k].phase - response.phase);
        apart = std::min(apart, 1 - apart);
        if (apart > pair_gap_limit)
            throw MeasureError("a larger kick lies " + format_number(apart)
                               + " of a period from the phase of its small kick, over "
                               + format_number(pair_gap_limit));
        sensitivity.pair_gap = std::max(sensitivity.pair_gap, apart);
        double expected = partner[k].shift / partner[k].charge;
        double measured = response.shift / response.charge;
        misfit += (measured - expected) * (measured - expected) / large.size();
        product += measured * expected;
        norm += expected * expected;
    }
    sensitivity.linearity = std::sqrt(misfit) / sensitivity.rms;
    sensitivity.large_ratio = norm > 0 ? product / norm : 0;
    if (!(sensitivity.large_ratio >= large_ratio_low && sensitivity.large_ratio <= large_ratio_high))
        throw MeasureError("the larger kicks' sensitivity is " + format_number(sensitivity.large_ratio)
                           + " times the small kicks' at the same phases, outside "
                           + format_number(large_ratio_low) + " to " + format_number(large_ratio_high)
                           + ", so the shift is not linear in the charge");
    return sensitivity;
}

// ==============================================================================
// Noise spectra
// ==============================================================================

NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density)
{
    if (frequency.size() != density.size() || frequency.size() < 2)
        throw MeasureError("a noise spectrum needs two points at least, with one density each");
    for (std::size_t k = 0; k < frequency.size(); ++k) {
        if (!(frequency[k] > 0) || (k > 0 && !(frequency[k] > frequency[k - 1])))
            throw MeasureError("noise frequencies must be positive and increase");
        if (!(density[k] > 0) || !std::isfinite(density[k]))
            throw MeasureError("a noise density is not positive at " + format_number(frequency[k])
                               + " Hz");
    }
    const double low = 1e4, high = 1e8;
    if (frequency.front() > low || frequency.back() < high)
        throw MeasureError("a noise spectrum must span 10 kHz to 100 MHz");

    double at_low  = log_interpolate(frequency, density, low);
    double at_high = log_interpolate(frequency, density, high);
    NoiseFit fit;
    fit.flicker = std::max(0.0, (at_low - at_high) / (1 / low - 1 / high));
    fit.white   = std::max(0.0, at_high - fit.flicker / high);
    return fit;
}

NoiseFit line_frequency_noise(const Sensitivity& sensitivity,
                              const std::vector<double>& point_phase,
                              const std::vector<NoiseFit>& point_noise, int stages)
{
    if (point_phase.size() != point_noise.size() || point_phase.size() < 4)
        throw MeasureError("the line's noise needs 4 points along the cycle at least");
    if (stages < 1)
        throw MeasureError("the line needs one stage at least");
    for (std::size_t k = 1; k < point_phase.size(); ++k)
        if (!(point_phase[k] > point_phase[k - 1]) || point_phase.front() < 0 || point_phase.back() >= 1)
            throw MeasureError("the noise points' phases must rise within one period");

    std::vector<double> white, root_flicker;
    for (const auto& fit : point_noise) {
        white.push_back(fit.white);
        root_flicker.push_back(std::sqrt(fit.flicker));
    }

    double white_mean = 0, flicker_mean = 0;
    for (int k = 0; k < cycle_grid; ++k) {
        double phase = (k + 0.5) / cycle_grid;
        double h = periodic_interpolate(sensitivity.phase, sensitivity.value, phase);
        white_mean += h * h * periodic_interpolate(point_phase, white, phase) / cycle_grid;
        flicker_mean += h * periodic_interpolate(point_phase, root_flicker, phase) / cycle_grid;
    }
    NoiseFit noise;
    noise.white   = stages * white_mean;
    noise.flicker = stages * flicker_mean * flicker_mean;
    return noise;
}

double free_phase_noise(const NoiseFit& frequency_noise, double carrier, double offset)
{
    double ratio = carrier / offset;
    return 10 * std::log10(ratio * ratio * frequency_noise.density(offset) / 2);
}

EdgeNoise gate_edge_noise(const NoiseFit& current, double held_current, double slope, double vdd)
{
    double charging = std::fabs(held_current);
    if (!(charging > 0) || !(std::fabs(slope) > 0) || !(vdd > 0))
        throw MeasureError("a gate's edge noise needs its current, its slope and the supply");
    double duration = vdd / 2 / std::fabs(slope);
    EdgeNoise noise;
    noise.variance = current.white * duration / (2 * charging * charging);
    noise.flicker  = current.flicker * duration * duration / (charging * charging);
    return noise;
}

EdgeNoise operator+(const EdgeNoise& a, const EdgeNoise& b)
{
    return EdgeNoise{a.variance + b.variance, a.flicker + b.flicker};
}

// ==============================================================================
// Loop
// ==============================================================================

std::vector<double> colored_noise(const SequenceNoise& noise, double rate, std::size_t length,
                                  std::uint64_t seed)
{
    if (!power_of_two(length) || length < 4)
        throw MeasureError("a noise sequence's length must be a power of two, 4 at least");
    if (!(rate > 0) || noise.white < 0 || noise.flicker < 0)
        throw MeasureError("a noise sequence needs a positive rate and no negative density");

    std::mt19937_64 random(seed);
    std::normal_distribution<double> gauss(0.0, 1.0);
    std::vector<std::complex<double>> spectrum(length);
    double scale = rate * double(length) / 2;
    for (std::size_t k = 1; k <= length / 2; ++k) {
        double frequency = k * rate / double(length);
        double amplitude = std::sqrt((noise.white + noise.flicker / frequency) * scale);
        if (k == length / 2) {
            spectrum[k] = amplitude * gauss(random);
        } else {
            double re = gauss(random), im = gauss(random);
            spectrum[k] = amplitude * std::complex<double>(re, im) / std::sqrt(2.0);
            spectrum[length - k] = std::conj(spectrum[k]);
        }
    }
    fft(spectrum, +1);
    std::vector<double> sequence(length);
    for (std::size_t k = 0; k < length; ++k)
        sequence[k] = spectrum[k].real() / double(length);
    return sequence;
}

std::vector<double> output_time_noise(const LoopNoise& loop, std::size_t cycles, std::uint64_t seed)
{
    if (loop.ratio < 1 || !(loop.period > 0) || cycles < 2)
        throw MeasureError("the loop's noise needs a ratio, a period and two cycles at least");
    if (!(loop.gain > 0 && loop.gain < 2) || !(std::fabs(loop.carry) < 1))
        throw MeasureError("the loop's gain must lie in (0, 2) and its carry within 1");

    std::size_t ratio = loop.ratio;
    std::size_t edges = cycles * ratio;
    double output_rate = 1 / loop.period;
    double reference_rate = output_rate / ratio;

    auto sequence = [&](const SequenceNoise& noise, double rate, std::size_t count,
                        std::uint64_t offset) {
        std::size_t length = next_power_of_two(std::max<std::size_t>(count, 4));
        if (noise.empty())
            return std::vector<double>(length, 0.0);
        return colored_noise(noise, rate, length, seed + offset);
    };
    std::vector<double> increment = sequence(loop.increment, output_rate, edges, 1);
    std::vector<double> edge      = sequence(loop.edge, output_rate, edges, 2);
    std::vector<double> pfd       = sequence(loop.pfd, reference_rate, cycles + 1, 3);
    std::vector<double> reference = sequence(loop.reference, reference_rate, cycles + 1, 4);

    std::vector<double> output(edges);
    double offset = 0, error = 0;
    for (std::size_t cycle = 0; cycle < cycles; ++cycle) {
        double x = reference[cycle] + loop.carry * error;
        for (std::size_t n = 0; n < ratio; ++n) {
            std::size_t index = cycle * ratio + n;
            output[index] = x + edge[index];
            x += increment[index] + offset;
        }
        error = x - reference[cycle + 1];
        offset -= loop.gain / loop.ratio * (error + pfd[cycle + 1]);
    }
    return output;
}

std::vector<PhaseNoisePoint> phase_noise_of(const std::vector<double>& time_noise, double period,
                                            std::size_t segment)
{
    if (!power_of_two(segment) || segment < 8 || time_noise.size() < segment)
        throw MeasureError("the phase noise needs a power-of-two segment no longer than the record");
    if (!(period > 0))
        throw MeasureError("the phase noise needs a positive period");

    double rate = 1 / period;
    std::vector<double> window(segment);
    double window_power = 0;
    for (std::size_t k = 0; k < segment; ++k) {
        window[k] = 0.5 * (1 - std::cos(two_pi * k / double(segment)));
        window_power += window[k] * window[k];
    }

    std::vector<double> power(segment / 2, 0.0);
    std::size_t segments = 0;
    for (std::size_t start = 0; start + segment <= time_noise.size(); start += segment / 2) {
        double mean = 0;
        for (std::size_t k = 0; k < segment; ++k)
            mean += time_noise[start + k] / double(segment);
        std::vector<std::complex<double>> data(segment);
        for (std::size_t k = 0; k < segment; ++k)
            data[k] = (time_noise[start + k] - mean) * window[k];
        fft(data, -1);
        for (std::size_t k = 1; k < segment / 2; ++k)
            power[k] += 2 * std::norm(data[k]) / (rate * window_power);
        ++segments;
    }

    std::vector<PhaseNoisePoint> curve;
    double carrier = two_pi * rate;
    for (std::size_t k = 1; k < segment / 2; ++k) {
        double density = power[k] / segments;
        if (!(density > 0))
            throw MeasureError("the time noise has no power at bin " + std::to_string(k));
        curve.push_back({k * rate / double(segment), 10 * std::log10(carrier * carrier * density / 2)});
    }
    return curve;
}
