// ==============================================================================
// line.cpp    Band coverage of the delay line and band pick
// ==============================================================================

#include "line.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <utility>

namespace {

constexpr double vctrl_low       = 0.30;
constexpr double vctrl_mid       = 0.35;
constexpr double vctrl_high      = 0.40;
constexpr double vctrl_tolerance = 1e-4;
constexpr double range_low       = 2.5e9;
constexpr double range_high      = 4.5e9;
constexpr double reference_period_ps = 4000;

std::string band_label(int band)
{
    return "band " + std::to_string(band);
}

// ---- Table into bands --------------------------------------------------------

int band_code(double value)
{
    double code = std::round(value);
    if (std::fabs(value - code) > 1e-6 || code < 0 || code >= band_count)
        throw MeasureError("band value " + format_number(value)
                           + " is not a code from 0 to 15");
    return static_cast<int>(code);
}

double frequency_at(const Band& band, int code, double vctrl, double& found_vctrl)
{
    for (std::size_t index = 0; index < band.vctrl.size(); ++index)
        if (std::fabs(band.vctrl[index] - vctrl) <= vctrl_tolerance) {
            found_vctrl = band.vctrl[index];
            return band.frequency[index];
        }
    throw MeasureError(band_label(code) + " has no row at vctrl "
                       + format_number(vctrl) + " V");
}

void sort_band(Band& band, int code)
{
    std::vector<std::pair<double, double>> rows;
    for (std::size_t index = 0; index < band.vctrl.size(); ++index)
        rows.emplace_back(band.vctrl[index], band.frequency[index]);
    std::sort(rows.begin(), rows.end());

    for (std::size_t index = 0; index < rows.size(); ++index) {
        if (index > 0 && rows[index].first - rows[index - 1].first <= vctrl_tolerance)
            throw MeasureError(band_label(code) + " has two rows at vctrl "
                               + format_number(rows[index].first) + " V");
        band.vctrl[index]     = rows[index].first;
        band.frequency[index] = rows[index].second;
    }
}

// ---- Band pick ---------------------------------------------------------------

// Every vctrl at which the piecewise-linear curve reaches the frequency
std::vector<double> solutions(const Band& band, double frequency)
{
    std::vector<double> found;
    for (std::size_t index = 1; index < band.vctrl.size(); ++index) {
        double f0 = band.frequency[index - 1];
        double f1 = band.frequency[index];
        if (frequency < std::min(f0, f1) || frequency > std::max(f0, f1))
            continue;
        double v0 = band.vctrl[index - 1];
        double v1 = band.vctrl[index];
        found.push_back(f1 == f0 ? v0 : v0 + (frequency - f0) / (f1 - f0) * (v1 - v0));
    }
    return found;
}

double solution_nearest(const std::vector<double>& found, double vctrl)
{
    double best = found.front();
    for (double candidate : found)
        if (std::fabs(candidate - vctrl) < std::fabs(best - vctrl))
            best = candidate;
    return best;
}

}  // namespace

// ---- Band --------------------------------------------------------------------

double Band::span_low() const
{
    return std::min(at_low, at_high);
}

double Band::span_high() const
{
    return std::max(at_low, at_high);
}

double Band::width() const
{
    return span_high() - span_low();
}

// ---- Reading -----------------------------------------------------------------

LineTable read_line_table(const Table& table, bool partial, LineLevels levels)
{
    const std::vector<double>& codes     = table.column("band");
    const std::vector<double>& vctrl     = table.column("vctrl");
    const std::vector<double>& frequency = table.column("freq");

    LineTable line;
    line.levels = levels;
    line.vdd = *std::max_element(vctrl.begin(), vctrl.end());
    for (std::size_t row = 0; row < table.rows(); ++row) {
        int code = band_code(codes[row]);
        if (!(frequency[row] > 0))
            throw MeasureError(band_label(code) + " has frequency "
                               + format_number(frequency[row]) + " Hz at vctrl "
                               + format_number(vctrl[row]) + " V");
        line.bands[code].vctrl.push_back(vctrl[row]);
        line.bands[code].frequency.push_back(frequency[row]);
    }

    for (int code = 0; code < band_count; ++code) {
        Band& band = line.bands[code];
        if (band.vctrl.empty() && partial)
            continue;
        if (band.vctrl.empty())
            throw MeasureError(band_label(code) + " is missing");
        line.present[code] = true;
        sort_band(band, code);

        double unused;
        band.at_low  = frequency_at(band, code, vctrl_low, band.v_low);
        band.at_mid  = frequency_at(band, code, vctrl_mid, unused);
        band.at_high = frequency_at(band, code, vctrl_high, band.v_high);
        if (levels == LineLevels::full)
            band.at_top = frequency_at(band, code, line.vdd, unused);
    }
    return line;
}

// ---- Coverage, overlap and sensitivity ---------------------------------------

LineFigures measure_line(const LineTable& line)
{
    const auto& bands = line.bands;
    LineFigures figures;

    // Runs of connected bands
    int run_start = 0;
    double best_ratio = 0;
    for (int code = 1; code <= band_count; ++code) {
        bool connected = code < band_count
            && std::max(bands[code - 1].span_low(), bands[code].span_low())
                   <= std::min(bands[code - 1].span_high(), bands[code].span_high());
        if (connected)
            continue;

        double low = std::numeric_limits<double>::infinity();
        double high = 0;
        for (int member = run_start; member < code; ++member) {
            low  = std::min(low, bands[member].span_low());
            high = std::max(high, bands[member].span_high());
        }
        if (high / low > best_ratio) {
            best_ratio   = high / low;
            figures.fmin = low;
            figures.fmax = high;
        }
        run_start = code;
    }

    // Overlap of pairs that meet the range
    for (int code = 0; code + 1 < band_count; ++code) {
        const Band& lower = bands[code];
        const Band& upper = bands[code + 1];
        auto in_range = [](const Band& band) {
            return band.span_low() <= range_high && band.span_high() >= range_low;
        };
        if (!in_range(lower) && !in_range(upper))
            continue;

        if (!(lower.width() > 0) || !(upper.width() > 0))
            throw MeasureError(band_label(lower.width() > 0 ? code + 1 : code)
                               + " has the same frequency at 0.30 and 0.40 V");
        double narrower = std::min(lower.width(), upper.width());
        double shared = std::min(lower.span_high(), upper.span_high())
                      - std::max(lower.span_low(), upper.span_low());
        double overlap = shared / narrower * 100;
        if (!figures.overlap_pct || overlap < *figures.overlap_pct)
            figures.overlap_pct = overlap;
    }

    // Per-band sensitivity and span
    if (line.levels == LineLevels::full)
        figures.ftop = bands[band_count - 1].at_top;
    for (int code = 0; code < band_count; ++code) {
        const Band& band = bands[code];
        double kline = (band.at_high - band.at_low)
                     / ((band.v_high - band.v_low) * band.at_mid);
        double span = band.width() / band.span_low() * 100;
        figures.kline[code] = kline;
        if (code == 0) {
            figures.kline_min = figures.kline_max = kline;
            figures.span_min_pct = figures.span_max_pct = span;
        }
        figures.kline_min    = std::min(figures.kline_min, kline);
        figures.kline_max    = std::max(figures.kline_max, kline);
        figures.span_min_pct = std::min(figures.span_min_pct, span);
        figures.span_max_pct = std::max(figures.span_max_pct, span);
    }
    return figures;
}

// ---- Band pick ---------------------------------------------------------------

BandPick pick_band(const LineTable& line, double target, double error_ps)
{
    BandPick pick;
    pick.band = -1;
    double best_distance = 0;
    for (int code = 0; code < band_count; ++code) {
        const Band& band = line.bands[code];
        if (!line.present[code] || target < band.span_low() || target > band.span_high())
            continue;
        double distance = std::fabs(std::log(band.at_mid / target));
        if (pick.band < 0 || distance < best_distance) {
            pick.band     = code;
            best_distance = distance;
        }
    }
    if (pick.band < 0)
        throw MeasureError("no band spans " + format_number(target / 1e9)
                           + " GHz between vctrl 0.30 and 0.40 V");

    const Band& band = line.bands[pick.band];
    pick.vlock = solution_nearest(solutions(band, target), vctrl_mid);

    // A positive error means a late line, so the preset slows it by that share
    // of one reference period.
    double preset_frequency = target * (1 - error_ps / reference_period_ps);
    std::vector<double> preset = solutions(band, preset_frequency);
    if (preset.empty())
        throw MeasureError(band_label(pick.band) + " does not reach "
                           + format_number(preset_frequency / 1e9)
                           + " GHz for the preset");
    pick.vpreset = solution_nearest(preset, pick.vlock);
    pick.preset_frequency = preset_frequency;
    return pick;
}
