// ==============================================================================
// cli.cpp    Command line of pelmeas
// ==============================================================================

#include "cli.hpp"

#include "fit.hpp"
#include "line.hpp"
#include "loop.hpp"
#include "mismatch.hpp"
#include "pump.hpp"
#include "table.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

namespace {

const char* const usage =
    "usage: pelmeas line [FILE] [--levels full|below-vdd]\n"
    "       pelmeas pump [FILE] [--lo V] [--hi V]\n"
    "       pelmeas pick [FILE] --freq HZ --error-ps E\n"
    "       pelmeas loop [FILE] --ratio N --vdd V [--close T] [--errors OUT]\n"
    "                    [--release T [--preset-freq HZ]] [--until T]\n"
    "                    [--settled FROM:TO[,FROM:TO...]]\n"
    "       pelmeas fit FILE\n"
    "       pelmeas carry [FILE] --vdd V --step T [--close T]\n"
    "       pelmeas draw NETLIST --seed S --cells A[,B...] --out FILE [--sigma-mv MV]\n"
    "       pelmeas mc [FILE] --runs N\n"
    "--until T: the figures read the run up to T, and --errors writes every\n"
    "error of the whole run.\n"
    "--settled: the whole reference cycles inside these spans (s), eight in\n"
    "all, are the settled cycles in place of the last eight.\n"
    "fit: columns cycle and error_ps about the settled level, cycle 1 at a\n"
    "phase step and -1 and 0, where given, before it; G, the carry c and\n"
    "the level's offset fitted together.\n"
    "line --levels below-vdd: a table at 0.30, 0.35 and 0.40 V alone, which\n"
    "gives every figure but ftop.\n"
    "carry: a run with the pump off whose reference steps at T.\n"
    "draw: the netlist with delvtrand on every device of the named\n"
    "subcircuits, MV (10) over sqrt(nfin nf) times a Gaussian draw of seed S.\n"
    "mc: one row a seed of the pump bench's figures, summarised.\n"
    "FILE defaults to $SIGNOFF_DIR/SUBCOMMAND.dat.\n";

// Raised for a wrong command line, reported without a file name
class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ---- Arguments ---------------------------------------------------------------

struct Arguments {
    std::string                        command;
    std::string                        file;
    std::map<std::string, std::string> options;

    bool has(const std::string& name) const
    {
        return options.count(name) > 0;
    }

    double number(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw UsageError(name + " is required");
        const std::string& text = found->second;
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value))
            throw UsageError(name + ": '" + text + "' is not a number");
        return value;
    }

    double number(const std::string& name, double fallback) const
    {
        return has(name) ? number(name) : fallback;
    }
};

Arguments parse_arguments(int argc, const char* const* argv,
                          const std::set<std::string>& allowed)
{
    Arguments arguments;
    arguments.command = argv[1];
    for (int index = 2; index < argc; ++index) {
        std::string word = argv[index];
        if (word.rfind("--", 0) != 0) {
            if (!arguments.file.empty())
                throw UsageError("more than one FILE given");
            arguments.file = word;
            continue;
        }

        std::string name = word, value;
        std::size_t equals = word.find('=');
        if (equals != std::string::npos) {
            name  = word.substr(0, equals);
            value = word.substr(equals + 1);
        } else if (index + 1 < argc) {
            value = argv[++index];
        } else {
            throw UsageError(name + " needs a value");
        }
        if (!allowed.count(name))
            throw UsageError("unknown option " + name + " for " + arguments.command);
        arguments.options[name] = value;
    }

    if (arguments.file.empty()) {
        const char* directory = std::getenv("SIGNOFF_DIR");
        if (!directory || !*directory)
            throw UsageError("no FILE given and SIGNOFF_DIR is not set");
        arguments.file = std::string(directory) + "/" + arguments.command + ".dat";
    }
    return arguments;
}

// ---- Figures -----------------------------------------------------------------

class Report {
public:
    Report(std::ostream& out, std::ostream& err) : out_(out), err_(err) {}

    void figure(const std::string& name, double value)
    {
        if (!std::isfinite(value)) {
            err_ << "pelmeas: " << name << " is not finite, not printed\n";
            return;
        }
        char text[64];
        std::snprintf(text, sizeof text, "%.6g", value);
        out_ << name << " = " << text << "\n";
    }

    void figure(const std::string& name, const std::optional<double>& value,
                const std::string& reason)
    {
        if (value)
            figure(name, *value);
        else
            err_ << "pelmeas: no " << name << ": " << reason << "\n";
    }

private:
    std::ostream& out_;
    std::ostream& err_;
};

// ---- Settled spans ---------------------------------------------------------

// FROM:TO[,FROM:TO...] in seconds
std::vector<std::pair<double, double>> parse_spans(const std::string& text)
{
    std::vector<std::pair<double, double>> spans;
    std::size_t start = 0;
    while (start <= text.size()) {
        std::size_t comma = text.find(',', start);
        std::string part = text.substr(start, comma == std::string::npos ? std::string::npos
                                                                        : comma - start);
        std::size_t colon = part.find(':');
        if (colon == std::string::npos)
            throw UsageError("--settled: '" + part + "' is not FROM:TO");
        double bounds[2];
        std::string sides[2] = {part.substr(0, colon), part.substr(colon + 1)};
        for (int side = 0; side < 2; ++side) {
            char* end = nullptr;
            bounds[side] = std::strtod(sides[side].c_str(), &end);
            if (sides[side].empty() || end != sides[side].c_str() + sides[side].size()
                || !std::isfinite(bounds[side]))
                throw UsageError("--settled: '" + sides[side] + "' is not a number");
        }
        if (!(bounds[0] < bounds[1]))
            throw UsageError("--settled: " + part + " does not end after it starts");
        spans.emplace_back(bounds[0], bounds[1]);
        if (comma == std::string::npos)
            break;
        start = comma + 1;
    }
    return spans;
}

// ---- Subcommands -------------------------------------------------------------

void run_line(const Arguments& arguments, Report& report)
{
    LineLevels levels = LineLevels::full;
    if (arguments.has("--levels")) {
        const std::string& name = arguments.options.at("--levels");
        if (name == "below-vdd")
            levels = LineLevels::below_vdd;
        else if (name != "full")
            throw UsageError("--levels: '" + name + "' is neither full nor below-vdd");
    }

    LineFigures figures = measure_line(read_line_table(read_table(arguments.file), false, levels));
    report.figure("fmin_ghz", figures.fmin / 1e9);
    report.figure("fmax_ghz", figures.fmax / 1e9);
    report.figure("overlap_pct", figures.overlap_pct,
                  "no band meets 2.5 to 4.5 GHz");
    if (levels == LineLevels::full)
        report.figure("ftop_ghz", figures.ftop / 1e9);
    report.figure("kline_min_per_v", figures.kline_min);
    report.figure("kline_max_per_v", figures.kline_max);
    report.figure("span_min_pct", figures.span_min_pct);
    report.figure("span_max_pct", figures.span_max_pct);
    for (int code = 0; code < band_count; ++code)
        report.figure("kline_band_" + std::to_string(code) + "_per_v", figures.kline[code]);
}

void run_pump(const Arguments& arguments, Report& report)
{
    PumpWindow window;
    window.low  = arguments.number("--lo", window.low);
    window.high = arguments.number("--hi", window.high);

    PumpFigures figures = measure_pump(read_table(arguments.file), window);
    report.figure("mismatch_pct", figures.mismatch_pct);
    report.figure("rout_up_mohm", figures.rout_up / 1e6);
    report.figure("rout_dn_mohm", figures.rout_down / 1e6);
    report.figure("iup_ua", figures.iup_mid * 1e6);
    report.figure("idn_ua", figures.idn_mid * 1e6);
}

void run_pick(const Arguments& arguments, Report& report)
{
    double target   = arguments.number("--freq");
    double error_ps = arguments.number("--error-ps");
    if (!(target > 0))
        throw UsageError("--freq must be positive");

    BandPick pick = pick_band(read_line_table(read_table(arguments.file), true),
                              target, error_ps);
    report.figure("band", pick.band);
    report.figure("vlock_v", pick.vlock);
    report.figure("vpreset_v", pick.vpreset);
    report.figure("preset_ghz", pick.preset_frequency * 1e-9);
}

void run_loop(const Arguments& arguments, Report& report, std::ostream& err)
{
    LoopSettings settings;
    double ratio        = arguments.number("--ratio");
    settings.vdd        = arguments.number("--vdd");
    settings.close_time = arguments.number("--close", 0.0);
    if (arguments.has("--release"))
        settings.release_time = arguments.number("--release");
    if (arguments.has("--preset-freq")) {
        if (!settings.release_time)
            throw UsageError("--preset-freq needs --release");
        settings.preset_frequency = arguments.number("--preset-freq");
        if (!(*settings.preset_frequency > 0))
            throw UsageError("--preset-freq must be positive");
    }
    if (ratio != std::floor(ratio) || ratio < 2 || ratio > 1000)
        throw UsageError("--ratio must be a whole number from 2 to 1000");
    settings.ratio = static_cast<int>(ratio);
    if (!(settings.vdd > 0))
        throw UsageError("--vdd must be positive");

    if (arguments.has("--until"))
        settings.until = arguments.number("--until");
    if (arguments.has("--settled"))
        settings.settled_spans = parse_spans(arguments.options.at("--settled"));

    Table table = read_table(arguments.file);
    LoopFigures figures = measure_loop(table, settings);
    if (arguments.has("--errors"))
        write_errors(arguments.options.at("--errors"),
                     settings.until ? phase_errors(table, settings) : figures.errors);

    // Phase error and lock
    report.figure("start_error_ps", figures.start_error * 1e12);
    report.figure("cycles", figures.errors.size());
    report.figure("locked", figures.lock_time ? 1 : 0);
    if (figures.lock_time)
        report.figure("lock_ns", *figures.lock_time * 1e9);
    else
        err << "pelmeas: not locked: " << figures.lock_note << "\n";

    // Periods
    const std::string miscount = "the settled span does not hold "
                               + std::to_string(settings.ratio)
                               + " mx periods in every cycle";
    report.figure("count_ok", figures.count_ok ? 1 : 0);
    report.figure("periods_min", figures.periods_min);
    report.figure("periods_max", figures.periods_max);
    auto scaled = [](const std::optional<double>& value, double factor) {
        return value ? std::optional<double>(*value * factor) : std::nullopt;
    };
    std::optional<double> spe;
    if (figures.spe_signed)
        spe = std::fabs(*figures.spe_signed);
    report.figure("spe_ps", scaled(spe, 1e12), miscount);
    report.figure("spe_signed_ps", scaled(figures.spe_signed, 1e12), miscount);
    report.figure("dj_pp_ps", scaled(figures.dj_pp, 1e12), miscount);
    report.figure("freq_ghz", scaled(figures.frequency, 1e-9), miscount);

    // Injection window
    const std::string no_window = "no complete window in the settled span";
    const std::string no_edge   = "no line edge inside any window";
    if (figures.windows > 0)
        report.figure("win_misses", figures.window_misses);
    report.figure("win_width_frac", figures.width_mean, no_window);
    report.figure("win_centre_frac", figures.centre_mean,
                  figures.windows ? no_edge : no_window);
    report.figure("win_width_worst_frac", figures.width_worst, no_window);
    report.figure("win_centre_worst_frac", figures.centre_worst,
                  figures.windows ? no_edge : no_window);

    // Sampler and supply
    report.figure("hit_in_lock", figures.hit_in_lock ? 1 : 0);
    report.figure("hit_min_v", figures.hit_min);
    report.figure("power_mw", figures.power * 1e3);

    // Start state
    if (figures.icp_close)
        report.figure("icp_close_ua", *figures.icp_close * 1e6);
    report.figure("icp_settled_ua", figures.icp_settled.value() * 1e6);
    report.figure("vctrl_lock_v", figures.vctrl_settled);
    if (settings.release_time) {
        report.figure("first_period_ps", figures.first_period.value() * 1e12);
        report.figure("restart_min_period_ps", figures.restart_min_period.value() * 1e12);
        report.figure("shortest_period_ps", figures.shortest_period.value() * 1e12);
        report.figure("shortest_clk_out_period_ps", figures.shortest_clk_out.value() * 1e12);
    }
    if (settings.preset_frequency)
        report.figure("first_period_error_pct", figures.first_period_error.value() * 100);
}

void run_fit(const Arguments& arguments, Report& report)
{
    StepFit fit = fit_step(read_step_errors(read_table(arguments.file)));
    report.figure("gain_fit", fit.gain);
    report.figure("carry_fit", fit.carry);
    report.figure("gain_two", fit.gain_two);
    report.figure("gain_two_raw", fit.gain_raw);
    report.figure("fit_base_ps", fit.base);
    report.figure("fit_residual_ps", fit.residual);
    report.figure("fit_errors", fit.errors);
}

void run_carry(const Arguments& arguments, Report& report)
{
    LoopSettings settings;
    settings.vdd        = arguments.number("--vdd");
    settings.close_time = arguments.number("--close", 0.0);
    double step_time    = arguments.number("--step");
    if (!(settings.vdd > 0))
        throw UsageError("--vdd must be positive");

    CarryFigures figures = measure_carry(phase_errors(read_table(arguments.file), settings),
                                         step_time);
    report.figure("carry", figures.carry);
    report.figure("carry_base_ps", figures.base * 1e12);
    report.figure("carry_step_ps", figures.stepped * 1e12);
    report.figure("carry_next_ps", figures.next * 1e12);
    report.figure("carry_first_ps", figures.first * 1e12);
    if (figures.settling)
        report.figure("carry_settling_ps", *figures.settling * 1e12);
}

void run_draw(const Arguments& arguments, Report& report)
{
    DrawSettings settings;
    double seed = arguments.number("--seed");
    if (seed < 0 || seed > 9007199254740992.0 || seed != std::floor(seed))
        throw UsageError("--seed must be a whole number from 0 to 2^53");
    settings.seed          = static_cast<std::uint64_t>(seed);
    settings.sigma_one_fin = arguments.number("--sigma-mv", 10) * 1e-3;
    if (!(settings.sigma_one_fin > 0))
        throw UsageError("--sigma-mv must be positive");
    if (!arguments.has("--cells") || !arguments.has("--out"))
        throw UsageError(std::string(arguments.has("--out") ? "--cells" : "--out") + " is required");

    std::string list = arguments.options.at("--cells") + ",";
    for (std::size_t start = 0, comma; (comma = list.find(',', start)) != std::string::npos;
         start = comma + 1) {
        if (comma == start)
            throw UsageError("--cells: empty name in '" + arguments.options.at("--cells") + "'");
        settings.cells.push_back(list.substr(start, comma - start));
    }

    std::ifstream input(arguments.file);
    if (!input)
        throw MeasureError("cannot open");
    std::ostringstream text;
    text << input.rdbuf();

    DrawResult result = draw_netlist(text.str(), settings);
    const std::string& out = arguments.options.at("--out");
    std::ofstream output(out);
    output << result.text;
    output.close();
    if (!output)
        throw MeasureError("cannot write " + out);
    report.figure("drawn_devices", result.devices);
    report.figure("sigma_one_fin_mv", settings.sigma_one_fin * 1e3);
}

void run_mc(const Arguments& arguments, Report& report)
{
    double runs = arguments.number("--runs");
    if (runs < 1 || runs > 100000 || runs != std::floor(runs))
        throw UsageError("--runs must be a whole number from 1 to 100000");

    MonteCarloFigures figures = summarise_runs(read_table(arguments.file), static_cast<int>(runs));
    report.figure("mismatch_pct", figures.mismatch_worst);
    report.figure("mismatch_mean_pct", figures.mismatch_mean);
    report.figure("mismatch_sigma_pct", figures.mismatch_sigma);
    report.figure("worst_seed", figures.worst_seed);
    report.figure("signed_mean_pct", figures.signed_mean);
    report.figure("signed_sigma_pct", figures.signed_sigma);
    report.figure("icp_mean_ua", figures.icp_mean);
    report.figure("icp_sigma_ua", figures.icp_sigma);
    report.figure("casc_up_margin_min_mv", figures.casc_up_least);
    report.figure("casc_dn_margin_min_mv", figures.casc_dn_least);
    report.figure("boost_up_margin_min_mv", figures.boost_up_least);
    report.figure("boost_dn_margin_min_mv", figures.boost_dn_least);
    report.figure("margin_min_mv", figures.margin_least);
    report.figure("margin_min_seed", figures.margin_seed);
    report.figure("runs", figures.runs);
}

}  // namespace

// ---- Entry -------------------------------------------------------------------

int run_pelmeas(int argc, const char* const* argv, std::ostream& out, std::ostream& err)
{
    if (argc >= 2 && (std::string(argv[1]) == "--help" || std::string(argv[1]) == "-h")) {
        out << usage;
        return 0;
    }
    if (argc < 2) {
        err << usage;
        return 2;
    }

    const std::map<std::string, std::set<std::string>> allowed = {
        {"line", {"--levels"}},
        {"pump", {"--lo", "--hi"}},
        {"pick", {"--freq", "--error-ps"}},
        {"loop", {"--ratio", "--vdd", "--close", "--errors", "--release", "--preset-freq",
                  "--until", "--settled"}},
        {"fit", {}},
        {"carry", {"--vdd", "--close", "--step"}},
        {"draw", {"--seed", "--cells", "--out", "--sigma-mv"}},
        {"mc", {"--runs"}},
    };
    std::string command = argv[1];
    if (!allowed.count(command)) {
        err << "pelmeas: unknown subcommand '" << command << "'\n" << usage;
        return 2;
    }

    Arguments arguments;
    try {
        arguments = parse_arguments(argc, argv, allowed.at(command));
        Report report(out, err);
        if (command == "line")
            run_line(arguments, report);
        else if (command == "pump")
            run_pump(arguments, report);
        else if (command == "pick")
            run_pick(arguments, report);
        else if (command == "fit")
            run_fit(arguments, report);
        else if (command == "carry")
            run_carry(arguments, report);
        else if (command == "draw")
            run_draw(arguments, report);
        else if (command == "mc")
            run_mc(arguments, report);
        else
            run_loop(arguments, report, err);
    } catch (const UsageError& error) {
        err << "pelmeas: " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        err << "pelmeas: " << arguments.file << ": " << error.what() << "\n";
        return 2;
    }
    return 0;
}
