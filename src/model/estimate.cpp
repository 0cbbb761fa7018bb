// ==============================================================================
// estimate.cpp    Commands of the random-jitter estimate
// ==============================================================================

#include "estimate.hpp"

#include "gain.hpp"
#include "noise.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <map>
#include <utility>

namespace {

// ---- Source codes of the spectra table -------------------------------------------

enum Source {
    source_stage          = 1,  // line stage, point = phase point, A
    source_bias_vctrl     = 2,  // line's shared bias referred to vctrl, V
    source_bias_iline     = 3,  // the same referred to iline, A
    source_iline          = 4,  // bias block's iline, A
    source_pump           = 5,  // pump with both sides on vctrl, A
    source_reference_gate = 6,  // point = gate of the reference path, A
    source_buffer_gate    = 7,  // point = gate of the buffer, A
};

// Node of each gate's edge in the kick run, and its direction
struct GateEdge {
    const char* node;
    bool        rising;
};
const GateEdge reference_gates[] = {
    {"v(xline.refb)", false}, {"v(xline.refr)", true}, {"v(xline.muxb)", false}, {"v(clk)", true}};
const GateEdge buffer_gates[] = {
    {"v(xbuf.inb)", false}, {"v(xbuf.x)", true}, {"v(xbuf.y)", false}, {"v(spine)", true}};

constexpr double band_low  = 1e6;
constexpr double band_high = 125e6;
constexpr std::size_t welch_segment = 16384;

// Table::column leaves out the first column, which is the scale of a
// wrdata file, while the tables here start with a named key column
const std::vector<double>& column_of(const Table& table, const std::string& name)
{
    if (!table.names.empty() && table.names.front() == name)
        return table.scale();
    return table.column(name);
}

double value_at(const std::vector<double>& time, const std::vector<double>& values, double at)
{
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.begin() || upper == time.end())
        throw MeasureError("no sample around " + format_number(at) + " s");
    std::size_t high = upper - time.begin();
    double x = (at - time[high - 1]) / (time[high] - time[high - 1]);
    return values[high - 1] + x * (values[high] - values[high - 1]);
}

std::vector<Kick> read_kicks(const std::string& path)
{
    Table plan = read_model_table(path);
    const auto& time = column_of(plan, "time");
    const auto& charge = column_of(plan, "charge");
    std::vector<Kick> kicks;
    for (std::size_t row = 0; row < plan.rows(); ++row)
        kicks.push_back({time[row], charge[row]});
    if (kicks.empty())
        throw MeasureError(path + ": no kicks");
    return kicks;
}

double median_period(const std::vector<double>& edges)
{
    if (edges.size() < 3)
        throw MeasureError("the kick run has fewer than three rising clock edges");
    std::vector<double> periods;
    for (std::size_t k = 1; k < edges.size(); ++k)
        periods.push_back(edges[k] - edges[k - 1]);
    std::nth_element(periods.begin(), periods.begin() + periods.size() / 2, periods.end());
    return periods[periods.size() / 2];
}

// Mean slope magnitude at the crossings of half the supply from a time on
double edge_slope(const std::vector<double>& time, const std::vector<double>& values,
                  double level, bool rising, double from, const std::string& node)
{
    double sum = 0;
    int count = 0;
    for (std::size_t k = 1; k < time.size(); ++k) {
        if (time[k] < from)
            continue;
        bool crossed = rising ? values[k - 1] < level && values[k] >= level
                              : values[k - 1] > level && values[k] <= level;
        if (crossed) {
            sum += std::fabs((values[k] - values[k - 1]) / (time[k] - time[k - 1]));
            ++count;
        }
    }
    if (count == 0)
        throw MeasureError("the kick run shows no " + std::string(rising ? "rising" : "falling")
                           + " edge of " + node);
    return sum / count;
}

// Spectra by source and point, as densities (the square of what .noise gives)
using SpectrumKey = std::pair<int, int>;
struct Spectrum {
    std::vector<double> frequency;
    std::vector<double> density;
};

std::map<SpectrumKey, Spectrum> read_spectra(const std::string& path)
{
    Table table = read_model_table(path);
    const auto& source = column_of(table, "source");
    const auto& point = column_of(table, "point");
    const auto& frequency = column_of(table, "frequency");
    const auto& root = column_of(table, "root_density");
    std::map<SpectrumKey, Spectrum> spectra;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        Spectrum& spectrum = spectra[{int(source[row]), int(point[row])}];
        spectrum.frequency.push_back(frequency[row]);
        spectrum.density.push_back(root[row] * root[row]);
    }
    return spectra;
}

const Spectrum& spectrum_of(const std::map<SpectrumKey, Spectrum>& spectra, int source, int point)
{
    auto found = spectra.find({source, point});
    if (found == spectra.end())
        throw MeasureError("the spectra table has no source " + std::to_string(source) + " point "
                           + std::to_string(point));
    return found->second;
}

NoiseFit fit_of(const std::map<SpectrumKey, Spectrum>& spectra, int source, int point)
{
    const Spectrum& spectrum = spectrum_of(spectra, source, point);
    return fit_noise(spectrum.frequency, spectrum.density);
}

// Mean density of the bins within a tenth of a decade around an offset
double band_average(const std::vector<PhaseNoisePoint>& curve, double offset)
{
    double low = offset / std::pow(10, 0.05), high = offset * std::pow(10, 0.05);
    double sum = 0;
    int count = 0;
    for (const auto& point : curve)
        if (point.offset >= low && point.offset <= high) {
            sum += std::pow(10, point.level / 10);
            ++count;
        }
    if (count == 0)
        throw MeasureError("no phase-noise bin near " + format_number(offset) + " Hz");
    return sum / count;
}

struct SourceResult {
    std::string name;
    std::vector<PhaseNoisePoint> curve;
    double jitter = 0;
};

}  // namespace

const std::set<std::string> jitter_point_options = {"--kicks", "--kick-plan", "--vdd", "--points"};

const std::set<std::string> jitter_options = {
    "--ratio", "--band", "--kicks", "--kick-plan", "--stage-points", "--spectra", "--gates",
    "--stages", "--pfd-on", "--cycles", "--seed", "--table",
};

// ==============================================================================
// Points along the cycle
// ==============================================================================

int run_jitter_points(const Arguments& arguments, std::ostream& out)
{
    double vdd = arguments.number("--vdd");
    int points = arguments.whole("--points", 4, 64);
    Table run = read_model_table(arguments.text("--kicks"));
    std::vector<Kick> kicks = read_kicks(arguments.text("--kick-plan"));
    const auto& time = column_of(run, "time");
    std::vector<double> edges = level_crossings(time, column_of(run, "v(clk)"), vdd / 2, true);

    auto after = std::upper_bound(edges.begin(), edges.end(), kicks.front().time);
    if (after - edges.begin() < 2)
        throw MeasureError("the kick run has no whole period before its first kick");
    double end = *(after - 1), start = *(after - 2);

    out << "point phase s2 s3 vbn vbp\n";
    for (int point = 0; point < points; ++point) {
        double phase = (point + 0.5) / points;
        double at = start + phase * (end - start);
        char row[200];
        std::snprintf(row, sizeof row, "%d %.6f %.6f %.6f %.6f %.6f\n", point, phase,
                      value_at(time, column_of(run, "v(xline.s2)"), at),
                      value_at(time, column_of(run, "v(xline.s3)"), at),
                      value_at(time, column_of(run, "v(xline.vbn)"), at),
                      value_at(time, column_of(run, "v(xline.vbp)"), at));
        out << row;
    }
    return 0;
}

// ==============================================================================
// Estimate
// ==============================================================================

int run_jitter(const Arguments& arguments, std::ostream& out)
{
    int ratio = arguments.whole("--ratio", 10, 18);
    int band  = arguments.whole("--band", 0, model_bands - 1);
    if (ratio % 2)
        throw UsageError("--ratio must be 10, 12, 14, 16 or 18");
    ModelSetup setup = load_setup(arguments, false, band);
    int stages = arguments.whole("--stages", 1, 64, 9);
    int cycles = arguments.whole("--cycles", 1024, 1 << 20, 1 << 15);
    int seed   = arguments.whole("--seed", 0, 1 << 30, 1);
    double pfd_on = arguments.number("--pfd-on", setup.parameters.pfd_reset);
    if (!(pfd_on > 0))
        throw UsageError("--pfd-on must be positive");
    double vdd = setup.parameters.vdd;
    double reference_hz = setup.parameters.reference_hz;

    LockPoint lock = lock_point(setup.line, setup.pump, setup.parameters, band, ratio);
    double carrier = ratio * reference_hz;
    double period  = 1 / carrier;

    // Impulse sensitivity
    Table run = read_model_table(arguments.text("--kicks"));
    std::vector<Kick> kicks = read_kicks(arguments.text("--kick-plan"));
    const auto& time = column_of(run, "time");
    std::vector<double> edges = level_crossings(time, column_of(run, "v(clk)"), vdd / 2, true);
    Sensitivity sensitivity = impulse_sensitivity(kick_responses(edges, kicks));
    sensitivity.period = median_period(edges);

    // Line stage along the cycle
    auto spectra = read_spectra(arguments.text("--spectra"));
    Table points = read_model_table(arguments.text("--stage-points"));
    std::vector<double> point_phase = column_of(points, "phase");
    std::vector<NoiseFit> point_noise;
    for (std::size_t row = 0; row < points.rows(); ++row)
        point_noise.push_back(fit_of(spectra, source_stage, int(column_of(points, "point")[row])));
    NoiseFit line_noise = line_frequency_noise(sensitivity, point_phase, point_noise, stages);

    // Shared bias and iline, referred to vctrl, then to the period by k_line
    const Spectrum& bias_vctrl = spectrum_of(spectra, source_bias_vctrl, 0);
    const Spectrum& bias_iline = spectrum_of(spectra, source_bias_iline, 0);
    const Spectrum& iline = spectrum_of(spectra, source_iline, 0);
    if (bias_iline.frequency != bias_vctrl.frequency || iline.frequency != bias_vctrl.frequency)
        throw MeasureError("the bias spectra are not on one frequency grid");
    std::vector<double> iline_as_vctrl;
    for (std::size_t k = 0; k < iline.density.size(); ++k)
        iline_as_vctrl.push_back(iline.density[k] * bias_vctrl.density[k] / bias_iline.density[k]);
    NoiseFit bias_as_vctrl  = fit_noise(bias_vctrl.frequency, bias_vctrl.density);
    NoiseFit iline_vctrl    = fit_noise(iline.frequency, iline_as_vctrl);
    double kline2 = lock.kline * lock.kline;
    NoiseFit bias_noise{kline2 * (bias_as_vctrl.flicker + iline_vctrl.flicker),
                        kline2 * (bias_as_vctrl.white + iline_vctrl.white)};

    // Pump, gated by the PFD's on-time in each reference period
    NoiseFit pump = fit_of(spectra, source_pump, 0);
    double icp2 = lock.icp * lock.icp;
    SequenceNoise pfd_noise{pump.white * pfd_on / (icp2 * reference_hz),
                            pump.flicker * pfd_on * pfd_on / icp2};

    // Gates of the reference path and the buffer
    Table gates = read_model_table(arguments.text("--gates"));
    double settled = kicks.front().time;
    EdgeNoise reference_edge, buffer_edge;
    int reference_count = 0, buffer_count = 0;
    for (std::size_t row = 0; row < gates.rows(); ++row) {
        int source = int(column_of(gates, "source")[row]);
        int gate = int(column_of(gates, "point")[row]);
        if ((source != source_reference_gate && source != source_buffer_gate) || gate < 0 || gate > 3)
            throw MeasureError("the gates table names source " + std::to_string(source) + " gate "
                               + std::to_string(gate));
        const GateEdge& edge = (source == source_reference_gate ? reference_gates : buffer_gates)[gate];
        double slope = edge_slope(time, column_of(run, edge.node), vdd / 2, edge.rising, settled, edge.node);
        EdgeNoise noise = gate_edge_noise(fit_of(spectra, source, gate), column_of(gates, "current")[row],
                                          slope, vdd);
        if (source == source_reference_gate) {
            reference_edge = reference_edge + noise;
            ++reference_count;
        } else {
            buffer_edge = buffer_edge + noise;
            ++buffer_count;
        }
    }
    if (reference_count != 4 || buffer_count != 4)
        throw MeasureError("the gates table must hold the four gates of each path");

    // Each source alone through the injection and the loop
    LoopNoise base;
    base.ratio  = ratio;
    base.period = period;
    base.gain   = lock.gain;
    base.carry  = lock.carry;
    double period2 = period * period;
    std::vector<std::pair<std::string, LoopNoise>> cases;
    LoopNoise line = base;
    line.increment = {period2 * line_noise.white, period2 * line_noise.flicker};
    cases.push_back({"line", line});
    LoopNoise pump_case = base;
    pump_case.pfd = pfd_noise;
    cases.push_back({"pump", pump_case});
    LoopNoise bias = base;
    bias.increment = {period2 * bias_noise.white, period2 * bias_noise.flicker};
    cases.push_back({"bias", bias});
    LoopNoise reference = base;
    reference.reference = {2 * reference_edge.variance / reference_hz, reference_edge.flicker};
    cases.push_back({"reference", reference});
    LoopNoise buffer = base;
    buffer.edge = {2 * buffer_edge.variance / carrier, buffer_edge.flicker};
    cases.push_back({"buffer", buffer});

    std::vector<SourceResult> results;
    for (const auto& [name, loop] : cases) {
        SourceResult result;
        result.name = name;
        result.curve = phase_noise_of(output_time_noise(loop, cycles, seed), period, welch_segment);
        result.jitter = integrated_jitter(result.curve, carrier, band_low, band_high);
        results.push_back(result);
    }
    std::vector<PhaseNoisePoint> total = results.front().curve;
    for (std::size_t k = 0; k < total.size(); ++k) {
        double sum = 0;
        for (const auto& result : results)
            sum += std::pow(10, result.curve[k].level / 10);
        total[k].level = 10 * std::log10(sum);
    }
    double jitter = integrated_jitter(total, carrier, band_low, band_high);
    auto part = [&](const std::string& name) {
        for (const auto& result : results)
            if (result.name == name)
                return result.jitter;
        throw MeasureError("no source " + name);
    };

    // Phase noise by source, a tenth of a decade apart
    if (arguments.has("--table")) {
        std::string path = arguments.text("--table");
        std::FILE* file = std::fopen(path.c_str(), "w");
        if (!file)
            throw MeasureError("cannot write " + path + ": " + std::strerror(errno));
        std::fprintf(file, "# Phase noise by source at %g Hz (dBc/Hz), an estimate from simulated"
                           " sensitivities and device noise\n", carrier);
        std::fprintf(file, "offset_hz line pump bias reference buffer total free_line\n");
        for (int step = 0; step <= 21; ++step) {
            double offset = step < 21 ? band_low * std::pow(10, step / 10.0) : band_high;
            std::fprintf(file, "%.6e", offset);
            double sum = 0;
            for (const auto& result : results) {
                double density = band_average(result.curve, offset);
                sum += density;
                std::fprintf(file, " %.3f", 10 * std::log10(density));
            }
            NoiseFit free_noise{line_noise.flicker + bias_noise.flicker,
                                line_noise.white + bias_noise.white};
            std::fprintf(file, " %.3f %.3f\n", 10 * std::log10(sum),
                         free_phase_noise(free_noise, carrier, offset));
        }
        if (std::fclose(file) != 0)
            throw MeasureError("cannot write " + path);
    }

    constexpr double ps = 1e12;
    Report report(out);
    report.figure("rj_ps", jitter * ps);
    report.figure("rj_line_ps", part("line") * ps);
    report.figure("rj_pump_bias_ps", std::hypot(part("pump"), part("bias")) * ps);
    report.figure("rj_pump_ps", part("pump") * ps);
    report.figure("rj_bias_ps", part("bias") * ps);
    report.figure("rj_reference_ps", part("reference") * ps);
    report.figure("rj_buffer_ps", part("buffer") * ps);
    report.figure("rj_carrier_ghz", carrier / 1e9);
    report.figure("rj_gain", lock.gain);
    report.figure("rj_carry", lock.carry);
    report.figure("rj_kline_per_v", lock.kline);
    report.figure("isf_h_rms_s_per_c", sensitivity.rms);
    report.figure("isf_h_mean_s_per_c", sensitivity.mean);
    report.figure("isf_kick_ac", sensitivity.charge * 1e18);
    report.figure("isf_kicks", double(kicks.size()));
    report.figure("isf_linearity_pct", 100 * sensitivity.linearity);
    report.figure("isf_large_ratio", sensitivity.large_ratio);
    report.figure("isf_pair_gap", sensitivity.pair_gap);
    report.figure("isf_period_ps", sensitivity.period * ps);
    double stage_corner = 0;
    for (const auto& fit : point_noise)
        stage_corner = std::max(stage_corner, fit.corner());
    report.figure("stage_flicker_corner_hz", stage_corner);
    report.figure("line_flicker_corner_hz", line_noise.corner());
    report.figure("bias_flicker_corner_hz", bias_noise.corner());
    report.figure("pump_flicker_corner_hz", pump.corner());
    NoiseFit free_noise{line_noise.flicker + bias_noise.flicker, line_noise.white + bias_noise.white};
    report.figure("pn_free_1mhz_dbc", free_phase_noise(free_noise, carrier, 1e6));
    report.figure("pn_1mhz_dbc", 10 * std::log10(band_average(total, 1e6)));
    report.figure("reference_edge_fs", std::sqrt(reference_edge.variance) * 1e15);
    report.figure("buffer_edge_fs", std::sqrt(buffer_edge.variance) * 1e15);
    report.figure("rj_cycles", cycles);
    report.figure("rj_seed", seed);
    return 0;
}
