// ==============================================================================
// cli.cpp    Command line of pelmodel
// ==============================================================================

#include "cli.hpp"

#include "estimate.hpp"
#include "gain.hpp"
#include "step.hpp"
#include "tables.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>

namespace {

const char* const usage = R"(usage: pelmodel COMMAND [OPTIONS]

Commands
  step      phase-error response of the closed loop to a step, from lock
  close     settling from the controller's close with a stored band
  switch    relock after a ratio change from lock at another ratio
  figures   relock, cold start and bandwidth with the Verilated controller
  bands     band searched at each ratio by the controller's cold start
  logic     self-checking bench of the controller around the model
  gain      lock point, loop gain and bandwidth of one band and ratio
  tables    write synthetic line and pump tables
  jitter    random-jitter estimate from the noise runs of the model bench
  jitter-points
            states of the kicked stage along one period of the kick run
  help      this text

Model options (step, close, switch, figures, bands, logic, gain)
  --line FILE        line table, columns band vctrl period (s, 0 where the
                     ring stops, which is an error at 0.25 to 0.45 V)
  --pump FILE        pump table, columns vctrl iup idn (A, magnitudes)
  --vdd V            supply; both tables must run from 0 V to vdd
  --cloop F          loop capacitor
  --leakage A        constant current off vctrl, positive discharges it
  --bias-start S     pd low to valid bias (figures and logic, and close,
                     where it is 0 unless given)
  --ref-hz HZ        reference frequency, 250e6
  --pfd-reset S      overlap of up and down at each comparison, 35e-12
  --preset-tau S     time constant of the preset switch, 1e-9
  --window-width W   injection window, of the output period, 0.375
  --window-centre C  window centre after the own Nth edge, of the period, 0
  --carry C          share of each injection's move that the next own edge
                     keeps, in every band, -0.5 to 0.5, 0
  --carry-table FILE the same per band, columns band carry, rows for some
                     bands; linear in band between them, the end rows held
                     beyond them. Not with --carry.
Table rows whose first character is # are comments. A column may stand
anywhere, and extra columns are ignored. Each band's rows must rise in vctrl.
step, close and gain need only the rows of their own band, switch those of
its two bands. For figures, bands and logic a band may hold one row at
vdd/2 alone, where preset holds vctrl through the band search. Its period
then serves the search only, and a close, a ratio change or a bandwidth in
that band is an error.

Close offsets (close, switch), each 0 unless given
  --release-step-ps E   the first count after the counter's release lasts
                        E ps longer than the line table gives
  --settled-offset-ps S the PFD and pump balance with the own edge S ps after
                        the reference edge, so the loop settles at S
  --preset-step-mv D    vctrl steps by D mV as preset falls

step: --ratio N --band B --error-ps E [--kind phase|frequency] [--cycles 10]
      [--vctrl-start V, with --kind frequency in place of --error-ps]
  The loop runs at N (10 to 18) and band B with injection and pump on.
  phase:     vctrl starts at the lock point, the line's own Nth edge E ps
             late at the first injection.
  frequency: vctrl starts where N periods last one reference period plus E,
             and the counter is released on a reference edge, so the first
             injection sees E. --vctrl-start V in place of --error-ps starts
             vctrl at V instead.
  A negative E is a late reference, with the own edge early.
  Prints vctrl_start_v, gain_own (phase only, -error_ps_2 / error_ps_1 of
  this run, G - c with a carry c), gain_static (T_ref k_line Icp / C_loop at
  the lock point), then error_ps_1 to error_ps_K, the line's own Nth edge
  minus the nearest reference edge at each injection (positive when the line
  is late), then events. A phase step needs E other than 0 and 2 cycles.

close: --ratio N --band B [--cycles 20] [close offsets]
  BAND entry (N - 10)/2 holds B and is valid, so the controller skips the
  search and closes from the preset at vmid. The run ends once the errors
  asked for are in, lock is flagged and the last 8 errors lie within 5 ps,
  or 200 reference periods after the close. Prints close_ns from the
  release of reset, vctrl_close_v, vctrl_lock_v, first_error_ps,
  start_error_ps (its magnitude), lock_ns and lock_flag_ns from the close,
  lock_overshoots (sign changes of the error up to the first of the last
  errors within 5 ps), error_ps_1 to error_ps_K as step prints them, events
  and cpu_s. A missing lock figure or error is named on stderr.

switch: --from-ratio A --from-band BA --ratio N --band B
        [--preset-period-pct P] [--cycles 20] [close offsets]
  BAND entries (A - 10)/2 and (N - 10)/2 hold BA and B and are valid. The
  controller closes at A as close does, and the loop runs until lock is
  flagged and the last 8 errors lie within 5 ps, or 200 reference periods.
  A RATIO write to N then makes the controller's SWITCH: the pump off for
  one cycle, both codes taken at the next load instant, and preset from that
  instant for half a cycle, so the last count at A runs at its own lock
  point. Preset pulls vctrl to vdd/2, or with P to where band B's period is
  1 + P/100 times its period at lock at N, a vmid P% off lock. The run ends
  as close's does, counted from the write. Prints vctrl_preset_v (as preset
  falls, before the preset step), vctrl_from_lock_v of BA at A,
  vctrl_lock_v of B at N, from_last_error_ps of the last count at A,
  first_error_ps and start_error_ps of the first count at N, lock_ns,
  lock_overshoots and lock_flag_ns from the write, error_ps_1 to error_ps_K
  of the counts at N, events and cpu_s. A missing figure is named on
  stderr.

figures: prints relock_ns, coldstart_us, bw_min_mhz, bw_max_mhz, the
  per-ratio and per-change figures behind them, events and cpu_s.
bands: runs the cold start of each ratio as figures does, up to the load of
  the searched code before the close, and prints band_searched_nN and
  search_end_us_nN (from the release of reset) for N = 10 to 18, events and
  cpu_s. A failed search is an error.
logic: runs every case, prints failures, cases, events and cpu_s, and names
  each failed case on stderr.
gain: --ratio N --band B; prints vctrl_lock_v, kline_per_v, icp_ua, gain
  (T_ref k_line Icp / C_loop), carry, bw_mhz.
figures and gain take the bandwidth from the dominant root z of
  e(k+1) = (1 + c - G) e(k) - c e(k-1) as f_ref ln(1/z) / (2 pi), which is
  f_ref ln(1/(1 - G)) / (2 pi) at c = 0; figures prints gain, carry and
  bw_mhz for each ratio.
tables: --line OUT --pump OUT [--vdd 0.7] [--kline 1.3] [--band0-hz 1.6e9]
  [--band-step 1.095] [--current 40e-6]; the line's period is
  exp(-kline (vctrl - 0.35)) / (band0-hz band-step^band), and each pump side
  is flat but falls to zero over the last 0.1 V to its rail.

jitter: --ratio N --band B --kicks FILE --kick-plan FILE --stage-points FILE
        --spectra FILE --gates FILE [--stages 9] [--pfd-on S] [--cycles 32768]
        [--seed 1] [--table OUT] and the model options
  An estimate from simulated sensitivities and device noise, since ngspice
  has no periodic noise analysis. --kicks is the kick run (time, v(clk), the
  kicked stage's nodes and the timed gates' nodes), --kick-plan its kicks
  (time charge). --stage-points holds point and phase of each .noise state of
  the kicked stage, --spectra the .noise results (source point frequency
  root_density, in unit/sqrt(Hz)) with source 1 stage, 2 and 3 the line's
  bias referred to vctrl and to iline, 4 the bias block's iline, 5 the pump,
  6 and 7 the gates of the reference path and the buffer, and --gates the
  held current of each gate (source point current). The line's phase noise
  comes from the impulse sensitivity h of the kicked node over its stages,
  the bias's from k_line, the pump's from the PFD's on-time --pfd-on
  (--pfd-reset unless given) over Icp, each gate's from its noise charge
  over its edge's half swing. A seeded Monte Carlo of --cycles reference
  periods runs each source through the injection (carry c) and the loop (G
  at the lock point), and each is integrated from 1 to 125 MHz. Prints
  rj_ps and each source's share, the sensitivity's figures, the flicker
  corners, and writes the phase noise by source into --table.
jitter-points: --kicks FILE --kick-plan FILE --vdd V --points K
  Prints point, phase, s2, s3, vbn and vbp at K phases of the last whole
  period before the first kick, phase 0 at clk's rising edge.

Model choices
  The ring's rising edges are timed by integrating 1/T(band, vctrl) while
  the pump and the preset move vctrl. The window is 3T/8 wide on the ring's
  own phase, centred on its Nth edge unless --window-width and
  --window-centre say otherwise; a reference edge inside it replaces
  that edge, one outside is clipped to the nearer end. At each such
  injection the next count starts c times the mux's move late (early for a
  negative move), and the move is the error for an edge inside the window.
  hit is the window sampled at every rising reference edge. The PFD is
  tri-state, takes every rising reference edge and the own Nth edge, and
  resets both sides --pfd-reset after the second. A settled offset S takes
  the reference edge S late at the PFD (the own edge -S late for a negative
  S). Preset pulls vctrl to vdd/2 with --preset-tau. pd stops the ring and
  the pump, and both stay off for --bias-start after pd falls. A zero period
  stops the ring between its neighbouring rows. restart holds the counter
  and passes ref to the ring; its release takes effect on a rising reference
  edge, the one that made it or else the next, and the release step delays
  the ring from there. Ratio and band are taken at each load instant, the
  Nth output edge.

Exit status: 0, 1 when figures, logic, close or switch completed with a
failed check, or 2 on any error.
)";

constexpr double picoseconds = 1e12;

// ---- Arguments ---------------------------------------------------------------

Arguments parse_arguments(int argc, const char* const* argv, const std::set<std::string>& allowed)
{
    Arguments arguments;
    arguments.command = argv[1];
    for (int index = 2; index < argc; ++index) {
        std::string word = argv[index];
        if (word.rfind("--", 0) != 0)
            throw UsageError("unexpected argument '" + word + "'");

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
        if (arguments.has(name))
            throw UsageError(name + " is given twice");
        arguments.options[name] = value;
    }
    return arguments;
}

std::set<std::string> with_setup(std::set<std::string> options)
{
    options.insert(setup_options.begin(), setup_options.end());
    return options;
}

// ---- Commands ----------------------------------------------------------------

int run_gain(const Arguments& arguments, std::ostream& out)
{
    int ratio = arguments.whole("--ratio", 10, 18);
    int band  = arguments.whole("--band", 0, model_bands - 1);
    ModelSetup setup = load_setup(arguments, false, band);
    if (ratio % 2)
        throw UsageError("--ratio must be 10, 12, 14, 16 or 18");

    LockPoint point = lock_point(setup.line, setup.pump, setup.parameters, band, ratio);
    Report report(out);
    report.figure("vctrl_lock_v", point.vctrl);
    report.figure("kline_per_v", point.kline);
    report.figure("icp_ua", point.icp * 1e6);
    report.figure("gain", point.gain);
    report.figure("carry", point.carry);
    report.figure("bw_mhz", point.bandwidth / 1e6);
    return 0;
}

int run_step(const Arguments& arguments, std::ostream& out)
{
    StepSettings settings;
    settings.ratio  = arguments.whole("--ratio", 10, 18);
    settings.band   = arguments.whole("--band", 0, model_bands - 1);
    ModelSetup setup = load_setup(arguments, false, settings.band);
    settings.cycles = arguments.whole("--cycles", 1, 1000, settings.cycles);
    std::string kind = arguments.has("--kind") ? arguments.text("--kind") : "phase";
    if (settings.ratio % 2)
        throw UsageError("--ratio must be 10, 12, 14, 16 or 18");
    if (kind != "phase" && kind != "frequency")
        throw UsageError("--kind must be phase or frequency");
    settings.kind = kind == "phase" ? StepKind::phase : StepKind::frequency;
    if (arguments.has("--vctrl-start")) {
        if (settings.kind != StepKind::frequency || arguments.has("--error-ps"))
            throw UsageError("--vctrl-start takes --kind frequency and no --error-ps");
        settings.vctrl = arguments.number("--vctrl-start");
        if (!(settings.vctrl >= 0 && settings.vctrl <= setup.parameters.vdd))
            throw UsageError("--vctrl-start must lie from 0 V to vdd");
    } else {
        settings.error = arguments.number("--error-ps") / picoseconds;
    }
    if (settings.kind == StepKind::phase && settings.error == 0)
        throw UsageError("a phase step needs an --error-ps that is not 0");
    if (settings.kind == StepKind::phase && settings.cycles < 2)
        throw UsageError("a phase step needs --cycles 2 at least for its gain");

    LockPoint point = lock_point(setup.line, setup.pump, setup.parameters, settings.band,
                                 settings.ratio);
    StepResult result = step_response(setup.line, setup.pump, setup.parameters, settings);

    Report report(out);
    report.figure("vctrl_start_v", result.vctrl_start);
    if (settings.kind == StepKind::phase)
        report.figure("gain_own", own_gain(result));
    report.figure("gain_static", point.gain);
    for (std::size_t cycle = 0; cycle < result.errors.size(); ++cycle)
        report.figure("error_ps_" + std::to_string(cycle + 1),
                      result.errors[cycle].error * picoseconds);
    report.figure("events", result.events);
    return 0;
}

void write_with_comment(const std::string& path, const Table& table, const std::string& comment)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw MeasureError("cannot write " + path + ": " + std::strerror(errno));
    std::fprintf(file, "# %s\n", comment.c_str());
    for (std::size_t index = 0; index < table.names.size(); ++index) {
        bool last = index + 1 == table.names.size();
        std::fprintf(file, last ? "%s%s" : "%s%-19s", index ? " " : "", table.names[index].c_str());
    }
    std::fputc('\n', file);
    for (std::size_t row = 0; row < table.rows(); ++row) {
        for (std::size_t index = 0; index < table.columns.size(); ++index)
            std::fprintf(file, "%s% .12e", index ? " " : "", table.columns[index][row]);
        std::fputc('\n', file);
    }
    if (std::fclose(file) != 0)
        throw MeasureError("cannot write " + path);
}

int run_tables(const Arguments& arguments)
{
    SyntheticLine line;
    line.vdd       = arguments.number("--vdd", line.vdd);
    line.kline     = arguments.number("--kline", line.kline);
    line.band0_hz  = arguments.number("--band0-hz", line.band0_hz);
    line.band_step = arguments.number("--band-step", line.band_step);
    SyntheticPump pump;
    pump.vdd     = line.vdd;
    pump.current = arguments.number("--current", pump.current);
    if (!(line.band0_hz > 0) || !(line.band_step > 0) || !(pump.current > 0))
        throw UsageError("--band0-hz, --band-step and --current must be positive");

    char settings[200];
    std::snprintf(settings, sizeof settings,
                  "--vdd %g --kline %g --band0-hz %g --band-step %g --current %g",
                  line.vdd, line.kline, line.band0_hz, line.band_step, pump.current);
    std::string generator = std::string("written by pelmodel tables ") + settings;
    write_with_comment(arguments.text("--line"), synthetic_line(line),
                       "Synthetic line table, " + generator);
    write_with_comment(arguments.text("--pump"), synthetic_pump(pump),
                       "Synthetic pump table, " + generator);
    return 0;
}

}  // namespace

// ==============================================================================
// Arguments and setup
// ==============================================================================

std::string Arguments::text(const std::string& name) const
{
    auto found = options.find(name);
    if (found == options.end())
        throw UsageError(name + " is required");
    return found->second;
}

double Arguments::number(const std::string& name) const
{
    std::string value = text(name);
    char* end = nullptr;
    double parsed = std::strtod(value.c_str(), &end);
    if (value.empty() || end != value.c_str() + value.size() || !std::isfinite(parsed))
        throw UsageError(name + ": '" + value + "' is not a number");
    return parsed;
}

double Arguments::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

int Arguments::whole(const std::string& name, int low, int high) const
{
    double value = number(name);
    if (value != std::floor(value) || value < low || value > high)
        throw UsageError(name + " must be a whole number from " + std::to_string(low)
                         + " to " + std::to_string(high));
    return static_cast<int>(value);
}

int Arguments::whole(const std::string& name, int low, int high, int fallback) const
{
    return has(name) ? whole(name, low, high) : fallback;
}

void Report::figure(const std::string& name, double value)
{
    if (!std::isfinite(value))
        throw MeasureError(name + " is not finite");
    char text[64];
    std::snprintf(text, sizeof text, "%.6g", value);
    out_ << name << " = " << text << "\n";
}

const std::set<std::string> setup_options = {
    "--line", "--pump", "--vdd", "--cloop", "--leakage", "--bias-start",
    "--ref-hz", "--pfd-reset", "--preset-tau", "--window-width", "--window-centre",
    "--carry", "--carry-table",
};

ModelSetup load_setup(const Arguments& arguments, bool need_bias_start, int only_band)
{
    return load_setup(arguments, need_bias_start,
                      only_band < 0 ? std::vector<int>{} : std::vector<int>{only_band});
}

ModelSetup load_setup(const Arguments& arguments, bool need_bias_start,
                      const std::vector<int>& only_bands)
{
    ModelSetup setup;
    LoopParameters& parameters = setup.parameters;
    parameters.vdd          = arguments.number("--vdd");
    parameters.cloop        = arguments.number("--cloop");
    parameters.leakage      = arguments.number("--leakage");
    parameters.bias_start   = need_bias_start ? arguments.number("--bias-start")
                                              : arguments.number("--bias-start", 0.0);
    parameters.reference_hz = arguments.number("--ref-hz", parameters.reference_hz);
    parameters.pfd_reset    = arguments.number("--pfd-reset", parameters.pfd_reset);
    parameters.preset_tau   = arguments.number("--preset-tau", parameters.preset_tau);
    parameters.window_width  = arguments.number("--window-width", parameters.window_width);
    parameters.window_centre = arguments.number("--window-centre", parameters.window_centre);
    if (!(parameters.vdd > 0) || !(parameters.cloop > 0) || !(parameters.reference_hz > 0))
        throw UsageError("--vdd, --cloop and --ref-hz must be positive");
    if (parameters.bias_start < 0 || parameters.pfd_reset < 0 || !(parameters.preset_tau > 0))
        throw UsageError("--bias-start and --pfd-reset must not be negative, "
                         "and --preset-tau must be positive");
    if (!(parameters.window_width > 0) || !(parameters.window_width <= 7.0 / 16)
        || !(std::fabs(parameters.window_centre) < parameters.window_width / 2))
        throw UsageError("--window-width must lie in (0, 7/16] and --window-centre within "
                         "half of it");

    if (arguments.has("--carry") && arguments.has("--carry-table"))
        throw UsageError("--carry and --carry-table exclude each other");
    if (arguments.has("--carry")) {
        double carry = arguments.number("--carry");
        if (!(std::fabs(carry) <= carry_limit))
            throw UsageError("--carry must lie from -" + format_number(carry_limit) + " to "
                             + format_number(carry_limit));
        parameters.carry = uniform_carry(carry);
    } else if (arguments.has("--carry-table")) {
        parameters.carry = read_carry_table(read_model_table(arguments.text("--carry-table")));
    }

    std::string line = arguments.text("--line");
    std::string pump = arguments.text("--pump");
    setup.line = read_line_model(read_model_table(line), parameters.vdd, only_bands);
    setup.pump = read_pump_model(read_model_table(pump), parameters.vdd);
    return setup;
}

// ==============================================================================
// Dispatch
// ==============================================================================

int run_pelmodel(int argc, const char* const* argv, std::ostream& out, std::ostream& err,
                 const std::map<std::string, Command>& controller_commands)
{
    try {
        if (argc < 2)
            throw UsageError("no command given");
        std::string command = argv[1];
        if (command == "help" || command == "--help" || command == "-h") {
            out << usage;
            return 0;
        }

        if (command == "step")
            return run_step(parse_arguments(argc, argv, with_setup(
                {"--ratio", "--band", "--error-ps", "--vctrl-start", "--kind",
                 "--cycles"})), out);
        if (command == "gain")
            return run_gain(parse_arguments(argc, argv, with_setup({"--ratio", "--band"})), out);
        if (command == "tables")
            return run_tables(parse_arguments(argc, argv, {"--line", "--pump", "--vdd", "--kline",
                                                           "--band0-hz", "--band-step", "--current"}));

        if (command == "jitter")
            return run_jitter(parse_arguments(argc, argv, with_setup(jitter_options)), out);
        if (command == "jitter-points")
            return run_jitter_points(parse_arguments(argc, argv, jitter_point_options), out);

        auto found = controller_commands.find(command);
        if (found != controller_commands.end())
            return found->second.run(parse_arguments(argc, argv, with_setup(found->second.options)),
                                     out, err);
        if (command == "figures" || command == "bands" || command == "logic" || command == "close"
            || command == "switch")
            throw UsageError(command + " needs the Verilated controller, which this program lacks");
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError& error) {
        err << "pelmodel: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "pelmodel: " << error.what() << "\n";
        return 2;
    }
}
