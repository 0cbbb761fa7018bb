// ==============================================================================
// loop.cpp    Lock, static phase error and jitter of the transistor loop
// ==============================================================================

#include "loop.hpp"

#include "waveform.hpp"

#include <algorithm>
#include <cmath>

namespace {

constexpr double      lock_tolerance  = 5e-12;  // s
constexpr std::size_t settled_errors  = 8;
constexpr std::size_t minimum_edges   = 10;
constexpr std::size_t settled_cycles  = 8;
constexpr double      window_nominal  = 0.375;  // of the output period

struct Waveforms {
    std::vector<double> output;     // mx rising
    std::vector<double> reference;  // refpd rising
    std::vector<double> feedback;   // fb rising
    std::vector<double> window_open;
    std::vector<double> window_close;
    std::vector<double> line_edge;  // lo rising
    std::vector<double> clk_out;    // clk_out rising, where read
};

// Reference cycle of the settled span, with the mx edges injected at its ends
struct Cycle {
    double      start;
    double      end;
    std::size_t first;
    std::size_t last;
};

// ---- Phase error and lock ----------------------------------------------------

std::vector<PhaseError> pair_edges(const Waveforms& waves, const LoopSettings& settings)
{
    std::vector<PhaseError> errors;
    for (double edge : waves.feedback) {
        if (edge <= settings.close_time)
            continue;
        double reference = waves.reference[nearest_index(waves.reference, edge)];
        errors.push_back({reference, edge - reference});
    }
    return errors;
}

void measure_errors(const Waveforms& waves, const LoopSettings& settings,
                    LoopFigures& figures)
{
    figures.errors = pair_edges(waves, settings);
    if (figures.errors.size() < minimum_edges)
        throw MeasureError(std::to_string(figures.errors.size())
                           + " rising fb crossings after the close at "
                           + format_number(settings.close_time * 1e9) + " ns, "
                           + std::to_string(minimum_edges) + " needed");

    const std::vector<PhaseError>& errors = figures.errors;
    figures.start_error = std::fabs(errors.front().error);

    std::size_t first_settled = errors.size();
    while (first_settled > 0 && std::fabs(errors[first_settled - 1].error) <= lock_tolerance)
        --first_settled;
    std::size_t settled = errors.size() - first_settled;

    if (settled >= settled_errors)
        figures.lock_time = errors[first_settled].reference_time
                          - errors.front().reference_time;
    else if (settled == 0)
        figures.lock_note = "the last phase error, "
                          + format_number(errors.back().error * 1e12)
                          + " ps, is outside 5 ps";
    else
        figures.lock_note = "only the last " + std::to_string(settled)
                          + " phase errors are within 5 ps, "
                          + std::to_string(settled_errors) + " needed";
}

// ---- Periods over the settled span -------------------------------------------

// Settled cycles: the last eight reference cycles of the run, or every
// whole cycle inside the spans given, which must come to eight
std::vector<Cycle> settled_span(const Waveforms& waves, const LoopSettings& settings)
{
    const std::vector<double>& reference = waves.reference;
    std::vector<std::pair<std::size_t, std::size_t>> pairs;
    if (settings.settled_spans.empty()) {
        if (reference.size() < settled_cycles + 1)
            throw MeasureError(std::to_string(reference.size())
                               + " rising refpd crossings, "
                               + std::to_string(settled_cycles + 1)
                               + " needed for the settled span");
        for (std::size_t k = reference.size() - settled_cycles - 1; k + 1 < reference.size(); ++k)
            pairs.emplace_back(k, k + 1);
    } else {
        for (const auto& span : settings.settled_spans) {
            if (!(span.first < span.second))
                throw MeasureError("settled span from " + format_number(span.first * 1e9)
                                   + " ns to " + format_number(span.second * 1e9)
                                   + " ns is empty");
            for (std::size_t k = 0; k + 1 < reference.size(); ++k)
                if (reference[k] >= span.first && reference[k + 1] <= span.second)
                    pairs.emplace_back(k, k + 1);
        }
        if (pairs.size() != settled_cycles)
            throw MeasureError("the settled spans hold " + std::to_string(pairs.size())
                               + " reference cycles, " + std::to_string(settled_cycles)
                               + " needed");
    }

    if (waves.output.empty())
        throw MeasureError("no rising mx crossing");
    std::vector<Cycle> cycles;
    for (const auto& pair : pairs) {
        Cycle cycle{reference[pair.first], reference[pair.second],
                    nearest_index(waves.output, reference[pair.first]),
                    nearest_index(waves.output, reference[pair.second])};
        if (cycle.last == cycle.first)
            throw MeasureError("no mx period in the settled cycle from "
                               + format_number(cycle.start * 1e9) + " ns");
        cycles.push_back(cycle);
    }
    return cycles;
}

double mean_period(const Waveforms& waves, const std::vector<Cycle>& cycles)
{
    double span = 0;
    std::size_t periods = 0;
    for (const Cycle& cycle : cycles) {
        span += waves.output[cycle.last] - waves.output[cycle.first];
        periods += cycle.last - cycle.first;
    }
    return span / periods;
}

// Mean of a signal over the settled cycles
double cycle_mean(const std::vector<double>& time, const std::vector<double>& values,
                  const std::vector<Cycle>& cycles)
{
    double area = 0, length = 0;
    for (const Cycle& cycle : cycles) {
        area += integral(time, values, cycle.start, cycle.end);
        length += cycle.end - cycle.start;
    }
    return area / length;
}

void measure_periods(const Waveforms& waves, const std::vector<Cycle>& cycles,
                     const LoopSettings& settings, LoopFigures& figures)
{
    std::vector<int> counts;
    for (const Cycle& cycle : cycles)
        counts.push_back(static_cast<int>(cycle.last - cycle.first));
    figures.periods_min = *std::min_element(counts.begin(), counts.end());
    figures.periods_max = *std::max_element(counts.begin(), counts.end());
    figures.count_ok = figures.periods_min == settings.ratio
                    && figures.periods_max == settings.ratio;
    if (!figures.count_ok)
        return;

    // Period j of every cycle, the last one ending at the injected edge
    const int ratio = settings.ratio;
    const double count = static_cast<double>(cycles.size());
    std::vector<double> average(ratio, 0.0);
    double offset_sum = 0, reference_sum = 0;
    for (const Cycle& cycle : cycles) {
        double others = 0;
        for (int j = 0; j < ratio; ++j) {
            std::size_t edge = cycle.first + j;
            double period = waves.output[edge + 1] - waves.output[edge];
            average[j] += period / count;
            if (j < ratio - 1)
                others += period / (ratio - 1);
            else
                offset_sum += period - others;
        }
        reference_sum += cycle.end - cycle.start;
    }

    figures.spe_signed = offset_sum / count;
    figures.dj_pp = *std::max_element(average.begin(), average.end())
                  - *std::min_element(average.begin(), average.end());
    figures.frequency = ratio / (reference_sum / count);
}

// ---- Free-running ring after release -----------------------------------------

// Mean period of the ring over the second half of its edges between release
// and the first injection, which is left out with half a nominal period of
// margin. The first periods after release carry the mux's handover, so the
// shortest period of the whole stretch is kept apart.
void measure_first_period(const Waveforms& waves, const LoopSettings& settings,
                          LoopFigures& figures)
{
    if (!settings.release_time)
        return;
    const double release   = *settings.release_time;
    const double injection = figures.errors.front().reference_time;
    if (!(release < injection))
        throw MeasureError("release at " + format_number(release * 1e9)
                           + " ns is not before the first injection");

    const double nominal = (injection - release) / settings.ratio;
    std::vector<double> edges;
    for (double edge : waves.output)
        if (edge > release && edge < injection - nominal / 2)
            edges.push_back(edge);
    if (edges.size() < 3)
        throw MeasureError(std::to_string(edges.size())
                           + " free-running mx edges between release and the first injection, 3 needed");

    const std::size_t half = edges.size() / 2;
    figures.first_period = (edges.back() - edges[half]) / (edges.size() - 1 - half);
    double shortest = edges[1] - edges[0];
    for (std::size_t k = 1; k + 1 < edges.size(); ++k)
        shortest = std::min(shortest, edges[k + 1] - edges[k]);
    figures.restart_min_period = shortest;

    auto after = std::upper_bound(waves.output.begin(), waves.output.end(), release);
    for (auto edge = after; edge != waves.output.end() && edge + 1 != waves.output.end(); ++edge)
        shortest = std::min(shortest, *(edge + 1) - *edge);
    figures.shortest_period = shortest;

    // clk_out behind the buffer, over the same stretch
    auto out = std::upper_bound(waves.clk_out.begin(), waves.clk_out.end(), release);
    if (waves.clk_out.end() - out < 2)
        throw MeasureError(std::to_string(waves.clk_out.end() - out)
                           + " rising clk_out crossings after release, 2 needed");
    double shortest_out = *(out + 1) - *out;
    for (auto edge = out; edge + 1 != waves.clk_out.end(); ++edge)
        shortest_out = std::min(shortest_out, *(edge + 1) - *edge);
    figures.shortest_clk_out = shortest_out;

    if (settings.preset_frequency)
        figures.first_period_error = *figures.first_period * *settings.preset_frequency - 1;
}

// ---- Injection window --------------------------------------------------------

void measure_window(const Waveforms& waves, const std::vector<Cycle>& cycles,
                    double mean_period, LoopFigures& figures)
{
    std::vector<double> widths, centres;
    for (double open : waves.window_open) {
        bool inside = false;
        for (const Cycle& cycle : cycles)
            inside = inside || (open >= cycle.start && open < cycle.end);
        if (!inside)
            continue;
        auto close = std::upper_bound(waves.window_close.begin(),
                                      waves.window_close.end(), open);
        if (close == waves.window_close.end())
            continue;

        ++figures.windows;
        widths.push_back((*close - open) / mean_period);

        auto own = std::lower_bound(waves.line_edge.begin(), waves.line_edge.end(), open);
        if (own == waves.line_edge.end() || *own > *close) {
            ++figures.window_misses;
            continue;
        }
        centres.push_back(((open + *close) / 2 - *own) / mean_period);
    }

    auto mean = [](const std::vector<double>& values) {
        double sum = 0;
        for (double value : values)
            sum += value;
        return sum / values.size();
    };
    auto worst = [](const std::vector<double>& values, double nominal) {
        double found = values.front();
        for (double value : values)
            if (std::fabs(value - nominal) > std::fabs(found - nominal))
                found = value;
        return found;
    };

    if (!widths.empty()) {
        figures.width_mean  = mean(widths);
        figures.width_worst = worst(widths, window_nominal);
    }
    if (!centres.empty()) {
        figures.centre_mean  = mean(centres);
        figures.centre_worst = worst(centres, 0.0);
    }
}

// Rows up to the time given
Table rows_until(const Table& table, double until)
{
    const std::vector<double>& time = table.scale();
    std::size_t rows = std::upper_bound(time.begin(), time.end(), until) - time.begin();
    if (rows < 2)
        throw MeasureError("no part of the run lies before " + format_number(until * 1e9) + " ns");
    Table part;
    part.names = table.names;
    for (const std::vector<double>& column : table.columns)
        part.columns.emplace_back(column.begin(), column.begin() + rows);
    return part;
}

}  // namespace

// ---- Loop figures ------------------------------------------------------------

std::vector<PhaseError> phase_errors(const Table& table, const LoopSettings& settings)
{
    if (!(settings.vdd > 0))
        throw MeasureError("vdd " + format_number(settings.vdd) + " V is not positive");
    const std::vector<double>& time = table.scale();
    require_increasing(time, "time");
    Waveforms waves;
    waves.reference = crossings(time, table.column("refpd"), settings.vdd / 2, Edge::rising);
    waves.feedback  = crossings(time, table.column("fb"), settings.vdd / 2, Edge::rising);
    if (waves.reference.empty())
        throw MeasureError("no rising refpd crossing");
    return pair_edges(waves, settings);
}

LoopFigures measure_loop(const Table& whole, const LoopSettings& settings)
{
    Table part;
    if (settings.until) {
        require_increasing(whole.scale(), "time");
        part = rows_until(whole, *settings.until);
    }
    const Table& table = settings.until ? part : whole;
    const std::vector<double>& time   = table.scale();
    const std::vector<double>& output = table.column("mx");
    const std::vector<double>& refpd  = table.column("refpd");
    const std::vector<double>& fb     = table.column("fb");
    const std::vector<double>& win    = table.column("win");
    const std::vector<double>& lo     = table.column("lo");
    const std::vector<double>& hit    = table.column("hit");
    const std::vector<double>& ivdd   = table.column("ivdd");
    require_increasing(time, "time");
    if (settings.preset_frequency && !(*settings.preset_frequency > 0))
        throw MeasureError("preset frequency " + format_number(*settings.preset_frequency)
                           + " Hz is not positive");
    if (settings.ratio < 2)
        throw MeasureError("ratio " + std::to_string(settings.ratio) + " is below 2");
    if (!(settings.vdd > 0))
        throw MeasureError("vdd " + format_number(settings.vdd) + " V is not positive");

    const double threshold = settings.vdd / 2;
    Waveforms waves;
    waves.output       = crossings(time, output, threshold, Edge::rising);
    waves.reference    = crossings(time, refpd, threshold, Edge::rising);
    waves.feedback     = crossings(time, fb, threshold, Edge::rising);
    waves.window_open  = crossings(time, win, threshold, Edge::rising);
    waves.window_close = crossings(time, win, threshold, Edge::falling);
    waves.line_edge    = crossings(time, lo, threshold, Edge::rising);
    if (settings.release_time)
        waves.clk_out = crossings(time, table.column("clk_out"), threshold, Edge::rising);
    if (waves.reference.empty())
        throw MeasureError("no rising refpd crossing");

    LoopFigures figures;
    measure_errors(waves, settings, figures);
    measure_first_period(waves, settings, figures);

    std::vector<Cycle> cycles = settled_span(waves, settings);
    measure_periods(waves, cycles, settings, figures);
    measure_window(waves, cycles, mean_period(waves, cycles), figures);

    figures.hit_min = minimum(time, hit, cycles.front().start, cycles.front().end);
    for (const Cycle& cycle : cycles)
        figures.hit_min = std::min(figures.hit_min, minimum(time, hit, cycle.start, cycle.end));
    figures.hit_in_lock = figures.hit_min > threshold;

    figures.power = settings.vdd * cycle_mean(time, ivdd, cycles);
    figures.vctrl_settled = cycle_mean(time, table.column("vctrl"), cycles);

    // Pump reference current before the close, where the run has a close, and
    // in the settled span
    const std::vector<double>& icp = table.column("icp");
    if (settings.close_time > time.front())
        figures.icp_close = std::fabs(integral(time, icp, time.front(), settings.close_time))
                          / (settings.close_time - time.front());
    figures.icp_settled = std::fabs(cycle_mean(time, icp, cycles));
    return figures;
}

// ---- Error trace -------------------------------------------------------------

void write_errors(const std::string& path, const std::vector<PhaseError>& errors)
{
    Table table;
    table.names = {"time", "error"};
    table.columns.assign(2, {});
    for (const PhaseError& error : errors) {
        table.columns[0].push_back(error.reference_time);
        table.columns[1].push_back(error.error);
    }
    write_table(path, table);
}
