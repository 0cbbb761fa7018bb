// ==============================================================================
// logic.cpp    Self-checking bench of the controller around the model
// ==============================================================================

#include "figures.hpp"

#include "gain.hpp"
#include "tables.hpp"

#include <algorithm>
#include <cmath>
#include <ctime>
#include <functional>
#include <sstream>

namespace {

// Bounds
constexpr double coldstart_limit = 3e-6;     // s, the specification's
constexpr double relock_limit    = 200e-9;   // s, the specification's
constexpr double calibrate_limit = 9e-6;     // s, five searches and the close
constexpr double return_limit    = 2e-6;     // s, from the reference's return to lock
constexpr double lost_limit      = 100e-9;   // s, first missed edge to ref_lost
constexpr double collapse_limit  = 12e-9;    // s, first missed edge to vctrl near vss
constexpr double gate_limit      = 20e-9;    // s, first missed edge to injection and pump off
constexpr double overshoot_limit = 0.01;     // V above the lock point or vmid while open
constexpr double collapse_level  = 0.1;      // V
constexpr double count_tolerance = 0.12;     // of 6.4 N
constexpr double lock_timeout    = 1e-6;     // s, LOCK_TIMEOUT_CYCLES
constexpr double timeout_low     = 0.99e-6;  // s, close or change to the lock timeout
constexpr double timeout_high    = 1.015e-6;
constexpr double loss_limit      = 60e-9;    // s, disturbance to the lock flag's fall
constexpr double reclose_limit   = 20e-9;    // s, lock flag's fall or a write to the restart
constexpr double fail_hold_span  = 2e-6;     // s, watched after a loop is left open
constexpr double edge_tolerance  = 1e-12;    // s, of a reference edge
constexpr double jitter_limit    = 8e-12;    // s, the specification's deterministic jitter
constexpr int    reset_periods   = 4;
constexpr int    pump_settle     = 100;      // reference periods, PUMP_SETTLE_CYCLES
constexpr int    load_periods    = 2;        // reference periods of restart at a close
constexpr int    timeout_cycles  = 250;      // LOCK_TIMEOUT_CYCLES

// A relock from the preset overshoots in frequency by up to 2%, as every
// ratio change does, so the shortest period allowed is 3% below the clip's
// own 13T/16.
constexpr double shortest_share  = 13.0 / 16 * 0.97;

// Spans simulated
constexpr double coldstart_span  = 5e-6;
constexpr double relock_span     = 600e-9;
constexpr double settle_span     = 200e-9;
constexpr double outage_span     = 200e-9;
constexpr double refusal_span    = 200e-9;
constexpr double vctrl_step      = 20e-12;
constexpr double disturbed_vctrl = 0.1;      // V, held until lock falls

constexpr double window_low  = 0.30;  // V
constexpr double window_high = 0.40;

std::string text(double value)
{
    std::ostringstream stream;
    stream << value;
    return stream.str();
}

std::string hex(int value)
{
    char buffer[8];
    std::snprintf(buffer, sizeof buffer, "0x%02x", value);
    return buffer;
}

// ---- Cases and checks ----------------------------------------------------------

class Case {
public:
    Case(const std::string& name, std::ostream& err) : name_(name), err_(err) {}

    bool expect(const std::string& what, bool good, const std::string& seen = "")
    {
        if (!good) {
            ++failures_;
            err_ << "FAIL " << name_ << ": " << what << (seen.empty() ? "" : ", seen " + seen) << "\n";
        }
        return good;
    }

    int failures() const { return failures_; }

private:
    std::string   name_;
    std::ostream& err_;
    int           failures_ = 0;
};

class Bench {
public:
    explicit Bench(std::ostream& err) : err_(err) {}

    // An exception inside a case counts as one failure of that case
    void run(const std::string& name, const std::function<void(Case&)>& body)
    {
        Case item(name, err_);
        try {
            body(item);
        } catch (const std::exception& error) {
            item.expect("ran to its end", false, error.what());
        }
        ++cases_;
        failures_ += item.failures();
    }

    int cases() const { return cases_; }
    int failures() const { return failures_; }

private:
    std::ostream& err_;
    int           cases_    = 0;
    int           failures_ = 0;
};

// ---- Helpers -------------------------------------------------------------------

std::string ratio_name(int code)
{
    return "n" + std::to_string(ratio_of_code(code));
}

bool band_spans(const LineModel& line, const LoopParameters& parameters, int band, int code)
{
    auto vctrl = vctrl_for_lock(line, parameters, band, ratio_of_code(code));
    return vctrl && *vctrl >= window_low && *vctrl <= window_high;
}

bool band_spans(const ModelSetup& setup, int band, int code)
{
    return band_spans(setup.line, setup.parameters, band, code);
}

std::string relock_seen(const Relock& found)
{
    return found.time() ? text(*found.time() * 1e9) + " ns" : found.note;
}

bool lock_fell_after(const System& system, double start)
{
    for (const OutputChange& change : system.changes())
        if (change.time >= start && !change.outputs.lock)
            return true;
    return false;
}

std::optional<OutputChange> first_record(const System& system, double start,
                                         const std::function<bool(const ControllerOutputs&)>& test)
{
    for (const OutputChange& change : system.changes())
        if (change.time >= start && test(change.outputs))
            return change;
    return std::nullopt;
}

std::optional<double> first_change(const System& system, double start,
                                   const std::function<bool(const ControllerOutputs&)>& test)
{
    auto record = first_record(system, start, test);
    return record ? std::optional<double>(record->time) : std::nullopt;
}

// First change from start at which test turns true, the record before it
// having been false
std::optional<double> first_rise(const System& system, double start,
                                 const std::function<bool(const ControllerOutputs&)>& test)
{
    bool before = true;
    for (const OutputChange& change : system.changes()) {
        bool now = test(change.outputs);
        if (change.time >= start && now && !before)
            return change.time;
        before = now;
    }
    return std::nullopt;
}

std::string timeout_span()
{
    return text(timeout_low * 1e6) + " to " + text(timeout_high * 1e6) + " us";
}

std::string moment(std::optional<double> time, double from)
{
    return time ? text((*time - from) * 1e9) + " ns" : "never";
}

// Reference edges lie at a fixed phase of the first rising edge, outages or not
class EdgeClock {
public:
    explicit EdgeClock(const System& system) : period_(system.reference_period())
    {
        rise_ = system.next_reference_edge() + (system.next_reference_rising() ? 0 : period_ / 2);
    }

    bool rising(double time) const { return near(time - rise_); }
    bool falling(double time) const { return near(time - rise_ - period_ / 2); }

private:
    bool near(double offset) const { return std::fabs(std::remainder(offset, period_)) < edge_tolerance; }

    double rise_;
    double period_;
};

// The project's synthetic line (k_line 1.3 /V and bands 9.5% apart unless
// given) moved so that the search target of the ratio lies at the given
// fractional code at vmid, where the search counts
LineModel line_with_target(const LoopParameters& parameters, int code, double target_code,
                           double kline = SyntheticLine().kline,
                           double band_step = SyntheticLine().band_step)
{
    SyntheticLine line;
    line.vdd       = parameters.vdd;
    line.kline     = kline;
    line.band_step = band_step;
    double target_hz = ratio_of_code(code) * parameters.reference_hz;
    line.band0_hz = target_hz / std::pow(line.band_step, target_code)
                  / std::exp(kline * (parameters.vdd / 2 - 0.35));
    return read_line_model(synthetic_line(line), parameters.vdd);
}

// Count of tc over 64 reference periods at N = 10, at vmid
double predicted_count(const LineModel& line, const LoopParameters& parameters, int band)
{
    return 64 / parameters.reference_hz * line.frequency(band, parameters.vdd / 2) / 10;
}

// Trial codes of the first search after start, which begins as restart falls
// with pd low and ends at the next restart (the close) or error (a failure).
// Successive trials always differ, so each one is a change of the band output.
std::vector<int> search_trials(const System& system, double start)
{
    auto begun = first_change(system, start, [](const ControllerOutputs& out) {
        return !out.controls.pd && !out.controls.restart;
    });
    std::vector<int> trials;
    if (!begun)
        return trials;
    auto ended = first_change(system, *begun + edge_tolerance, [](const ControllerOutputs& out) {
        return out.controls.restart || out.error;
    });
    for (const OutputChange& change : system.changes()) {
        if (change.time <= *begun || (ended && change.time >= *ended))
            continue;
        if (change.outputs.controls.ratio != 0)
            continue;
        if (trials.empty() || trials.back() != change.outputs.controls.band)
            trials.push_back(change.outputs.controls.band);
    }
    return trials;
}

std::string list(const std::vector<int>& values)
{
    std::string result;
    for (int value : values)
        result += (result.empty() ? "" : " ") + std::to_string(value);
    return result.empty() ? "none" : result;
}

// ratio and band leave on falling edges of ref, restart and pd on rising ones
void expect_launch_edges(Case& item, const System& system, double start, int least_codes)
{
    EdgeClock clock(system);
    int codes = 0, wrong_codes = 0, wrong_restarts = 0;
    std::string first_wrong;
    const ControllerOutputs* before = nullptr;
    for (const OutputChange& change : system.changes()) {
        if (change.time < start) {
            before = &change.outputs;
            continue;
        }
        if (!before) {
            before = &change.outputs;
            continue;
        }
        const Controls& a = change.outputs.controls;
        const Controls& b = before->controls;
        if (a.ratio != b.ratio || a.band != b.band) {
            ++codes;
            if (!clock.falling(change.time)) {
                ++wrong_codes;
                if (first_wrong.empty())
                    first_wrong = "codes at " + text(change.time * 1e9) + " ns";
            }
        }
        if ((a.restart != b.restart || a.pd != b.pd) && !clock.rising(change.time)) {
            ++wrong_restarts;
            if (first_wrong.empty())
                first_wrong = "restart or pd at " + text(change.time * 1e9) + " ns";
        }
        before = &change.outputs;
    }
    item.expect("ratio and band changes on falling edges of ref only", wrong_codes == 0,
                std::to_string(wrong_codes) + " of " + std::to_string(codes) + ", first " + first_wrong);
    item.expect("restart and pd changes on rising edges of ref only", wrong_restarts == 0,
                std::to_string(wrong_restarts) + ", first " + first_wrong);
    item.expect("at least " + std::to_string(least_codes) + " code changes checked",
                codes >= least_codes, std::to_string(codes));
}

// clk_en column of the close table: high only in RUN with lock flagged, and
// forced low with injection and pump by a reference loss
bool clock_by_table(const ControllerOutputs& out)
{
    const Controls& controls = out.controls;
    return out.lock && !out.ref_lost && !controls.pd && !controls.restart && !controls.preset
        && controls.inj_en && controls.pump_en;
}

void expect_clock_rule(Case& item, const System& system, double from)
{
    int broken = 0, rises = 0;
    bool before = true;
    std::string first;
    for (const OutputChange& change : system.changes()) {
        if (change.time < from)
            continue;
        const ControllerOutputs& out = change.outputs;
        rises += out.controls.clk_en && !before;
        before = out.controls.clk_en;
        if (out.controls.clk_en != clock_by_table(out) && broken++ == 0)
            first = text(change.time * 1e9) + " ns (clk_en " + std::to_string(out.controls.clk_en)
                  + ", lock " + std::to_string(out.lock) + ", preset " + std::to_string(out.controls.preset)
                  + ", inj_en " + std::to_string(out.controls.inj_en) + ", pump_en "
                  + std::to_string(out.controls.pump_en) + ")";
    }
    item.expect("clk_en column held at every output change", broken == 0,
                std::to_string(broken) + " changes, first at " + first + ", " + std::to_string(rises)
                + " rises");
}

// clk_en falls within limit of the cause, stays low until the lock flag
// rises again and rises with it. Returns the time of that rise.
std::optional<double> expect_gate_until_lock(Case& item, const System& system, double cause,
                                             double limit, const std::string& what)
{
    auto fell = first_change(system, cause, [](const ControllerOutputs& out) { return !out.controls.clk_en; });
    item.expect("clk_en low within " + text(limit * 1e9) + " ns of the " + what,
                fell && *fell - cause <= limit + edge_tolerance, moment(fell, cause));
    if (!fell)
        return std::nullopt;
    auto rose = first_rise(system, *fell, [](const ControllerOutputs& out) { return out.controls.clk_en; });
    auto locked = first_rise(system, *fell, [](const ControllerOutputs& out) { return out.lock; });
    item.expect("clk_en low until the lock flag and high with it", rose && locked && *rose == *locked,
                moment(rose, cause) + " against lock at " + moment(locked, cause));
    return rose;
}

// Tile clock over a ratio change written at written: the gate closes on the
// write and opens at the first clk_out edge after the lock flag, and no
// clk_out period is shorter than the locked period at the highest ratio
// less the deterministic-jitter limit.
void expect_gated_clock(Case& item, const System& system, double written, int highest_ratio)
{
    const double reference = system.reference_period();
    auto rose = expect_gate_until_lock(item, system, written, reference, "write");
    const GatedClock& gated = system.loop().gated_clock();
    if (rose)
        item.expect("gate closed after the write and opened at a clk_out edge within 0.8 ns of clk_en",
                    gated.closed >= written && gated.opened >= *rose && gated.opened - *rose <= reference / 5,
                    "closed " + moment(gated.closed, written) + " after the write, opened "
                    + moment(gated.opened, *rose) + " after clk_en");
    double locked_period = reference / highest_ratio;
    item.expect("no clk_out period below " + text((locked_period - jitter_limit) * 1e12) + " ps",
                gated.shortest_period >= locked_period - jitter_limit,
                text(gated.shortest_period * 1e12) + " ps");
}

// Common end state of a loop that has relocked at the given ratio
void expect_running(Case& item, System& system, int code)
{
    const ControllerOutputs& out = system.outputs();
    item.expect("lock flag high", out.lock);
    item.expect("error flag low", !out.error);
    item.expect("ref_lost low", !out.ref_lost);
    item.expect("ratio output " + std::to_string(code), out.controls.ratio == code,
                std::to_string(out.controls.ratio));
    int entry = system.read(registers::band0 + code);
    item.expect("BAND" + std::to_string(code) + " valid", entry & registers::band_valid, hex(entry));
    item.expect("band output from BAND" + std::to_string(code),
                out.controls.band == (entry & registers::band_code),
                std::to_string(out.controls.band) + " against " + hex(entry));
    double lock = system.loop().vctrl();
    item.expect("vctrl in 0.30 to 0.40 V", lock >= window_low && lock <= window_high, text(lock) + " V");
}

// Drops the reference for whole periods from just after its next edge of the
// given direction, so that ref stays at that level. Returns that edge.
double drop_reference(System& system, int periods, bool stuck_high)
{
    while (true) {
        bool rising = system.next_reference_rising();
        system.run_until(system.next_reference_edge());
        if (rising == stuck_high)
            break;
    }
    double edge = system.time();
    system.add_outage(edge + 0.1e-9, edge + 0.1e-9 + periods * system.reference_period());
    return edge;
}

}  // namespace

// ==============================================================================
// Cases
// ==============================================================================

namespace {

void cold_start(Case& item, const ModelSetup& setup, int code, long& events)
{
    System system(setup.line, setup.pump, setup.parameters);
    double release = start_up(system, code, false);
    system.run_until(release + coldstart_span);
    Relock found = measure_relock(system, release);
    item.expect("lock within 3 us", found.time() && *found.time() <= coldstart_limit,
                relock_seen(found));
    expect_running(item, system, code);

    int band = system.outputs().controls.band;
    item.expect("band " + std::to_string(band) + " spans the target at 0.30 to 0.40 V",
                band_spans(setup, band, code));

    int status = system.read(registers::status);
    item.expect("STATUS lock only", status == registers::locked, hex(status));

    double target = 6.4 * ratio_of_code(code);
    int count = system.read(registers::count);
    item.expect("COUNT near 6.4 N", std::fabs(count - target) <= count_tolerance * target,
                std::to_string(count));
    events += system.events();
}

void calibrate_all(Case& item, System& system, const ModelSetup& setup, std::vector<int>& codes)
{
    double release = start_up(system, 0, true);
    bool locked = system.run_until([&] { return system.outputs().lock; }, release + calibrate_limit);
    item.expect("lock within 9 us of reset", locked);
    system.run_until(system.time() + settle_span);
    expect_running(item, system, 0);

    codes.assign(ratio_codes, -1);
    for (int code = 0; code < ratio_codes; ++code) {
        int entry = system.read(registers::band0 + code);
        std::string name = "BAND" + std::to_string(code);
        item.expect(name + " valid", entry & registers::band_valid, hex(entry));
        codes[code] = entry & registers::band_code;
        item.expect(name + " spans the target at 0.30 to 0.40 V", band_spans(setup, codes[code], code),
                    std::to_string(codes[code]));
        if (code > 0)
            item.expect(name + " above the code of the ratio below", codes[code] > codes[code - 1],
                        std::to_string(codes[code - 1]) + " then " + std::to_string(codes[code]));
    }

    int control = system.read(registers::control);
    item.expect("CTRL enabled, calibration over", control == registers::enable, hex(control));
    int status = system.read(registers::status);
    item.expect("STATUS lock only", status == registers::locked, hex(status));
}

// SWITCH pins: the codes and the pump's fall on the falling edge after the
// write, preset from the next rising edge, whose injection loads the codes,
// and preset's fall with the pump's return half a period later. The last
// count at the old ratio runs at its own lock point.
void expect_switch_pins(Case& item, const System& system, double written, int from)
{
    const double period = system.reference_period();
    EdgeClock clock(system);
    auto codes = first_change(system, written, [&](const ControllerOutputs& out) {
        return out.controls.ratio != from;
    });
    auto pump_off = first_change(system, written, [](const ControllerOutputs& out) { return !out.controls.pump_en; });
    auto preset = first_change(system, written, [](const ControllerOutputs& out) { return out.controls.preset; });
    if (!item.expect("codes, pump fall and preset after the write", codes && pump_off && preset))
        return;
    auto pump_on = first_change(system, *pump_off, [](const ControllerOutputs& out) { return out.controls.pump_en; });
    auto released = first_change(system, *preset, [](const ControllerOutputs& out) { return !out.controls.preset; });
    item.expect("codes and pump fall together on a falling edge of ref",
                *codes == *pump_off && clock.falling(*codes), moment(pump_off, *codes));
    item.expect("preset from the next rising edge", std::fabs(*preset - *codes - period / 2) < edge_tolerance,
                moment(preset, *codes));
    item.expect("preset falls as the pump returns, one period after its fall",
                pump_on && released && *pump_on == *released
                    && std::fabs(*pump_on - *pump_off - period) < edge_tolerance,
                moment(pump_on, *pump_off) + " and " + moment(released, *pump_off));

    std::optional<double> last;
    for (const PhaseError& error : system.loop().errors())
        if (error.own > written && error.ratio == ratio_of_code(from))
            last = error.error;
    item.expect("last count at the old ratio within 5 ps", last && std::fabs(*last) <= lock_tolerance,
                last ? text(*last * 1e12) + " ps" : "none");
}

void relock(Case& item, System& system, const std::vector<int>& codes, int from, int to)
{
    item.expect("locked at N = " + std::to_string(ratio_of_code(from)) + " before the change",
                system.outputs().lock && system.outputs().controls.ratio == from);
    system.clear_records();
    double written = system.write(registers::ratio, to);
    system.run_until(written + relock_span);
    Relock found = measure_relock(system, written);
    item.expect("lock flag cleared by the write", lock_fell_after(system, written));
    item.expect("relock within 200 ns", found.time() && *found.time() <= relock_limit,
                relock_seen(found));
    expect_running(item, system, to);
    if (!codes.empty() && codes[to] >= 0)
        item.expect("stored band used", system.outputs().controls.band == codes[to],
                    std::to_string(system.outputs().controls.band));
    expect_gated_clock(item, system, written, std::max(ratio_of_code(from), ratio_of_code(to)));
    expect_switch_pins(item, system, written, from);
}

// The loop is closed once the pump runs, or once the mux takes ref outside a
// restart
bool closed_loop(const Controls& controls)
{
    return controls.pump_en || (controls.inj_en && !controls.restart);
}

// Close rule of every state, from time from: from half a period after
// restart rises until it falls, inj_en is high, so the mux passes ref, and
// the pump is off with the preset on. Outside a restart the pump never runs
// with the preset on.
void expect_close_rule(Case& item, const System& system, double from)
{
    const double half = system.reference_period() / 2;
    double rose = -1;
    int restarts = 0, broken = 0;
    std::string first;
    for (const OutputChange& change : system.changes()) {
        if (change.time < from)
            continue;
        const Controls& controls = change.outputs.controls;
        if (controls.restart && rose < 0) {
            rose = change.time;
            ++restarts;
        } else if (!controls.restart) {
            rose = -1;
        }
        bool settled = rose >= 0 && change.time - rose >= half - edge_tolerance;
        bool good = controls.restart
                  ? !controls.pump_en && controls.preset && (!settled || controls.inj_en)
                  : !(controls.pump_en && controls.preset);
        if (!good && broken++ == 0)
            first = text(change.time * 1e9) + " ns (restart " + std::to_string(controls.restart)
                  + ", inj_en " + std::to_string(controls.inj_en) + ", pump_en "
                  + std::to_string(controls.pump_en) + ", preset " + std::to_string(controls.preset) + ")";
    }
    item.expect("close rule held at every output change", broken == 0,
                std::to_string(broken) + " changes, first at " + first);
    item.expect("at least one restart", restarts > 0, std::to_string(restarts));
    expect_clock_rule(item, system, from);
}

// Checks of a search that failed: error, no lock, loop open at the preset
void expect_failed_search(Case& item, System& system, const LoopParameters& parameters,
                          double release, int code)
{
    auto raised = first_change(system, release, [](const ControllerOutputs& out) { return out.error; });
    item.expect("error flag raised within 3 us",
                raised && *raised - release <= coldstart_limit,
                raised ? text((*raised - release) * 1e6) + " us" : "never");
    item.expect("error flag still high", system.outputs().error);
    item.expect("never locked", !first_change(system, release,
                                              [](const ControllerOutputs& out) { return out.lock; }));
    bool closed = first_change(system, release, [](const ControllerOutputs& out) {
                      return closed_loop(out.controls);
                  }).has_value();
    item.expect("loop left open", !closed);
    item.expect("vctrl held at the preset", std::fabs(system.loop().vctrl() - parameters.vdd / 2) < 1e-3,
                text(system.loop().vctrl()) + " V");

    int status = system.read(registers::status);
    item.expect("STATUS search error, not busy, no lock",
                (status & registers::search_error) && !(status & (registers::busy | registers::locked)),
                hex(status));
    std::string name = "BAND" + std::to_string(code);
    int entry = system.read(registers::band0 + code);
    item.expect(name + " not valid", !(entry & registers::band_valid), hex(entry));
}

void impossible_search(Case& item, const ModelSetup& setup, const LineModel& shifted)
{
    System system(shifted, setup.pump, setup.parameters);
    double release = start_up(system, 4, false);
    system.run_until(release + coldstart_span);
    expect_failed_search(item, system, setup.parameters, release, 4);
    expect_close_rule(item, system, release);
}

void reserved_ratio(Case& item, System& system, int reserved)
{
    const int kept = 2;
    item.expect("locked at N = 14 before the write", system.outputs().lock);
    system.clear_records();
    double written = system.write(registers::ratio, reserved);
    system.run_until(written + refusal_span);

    item.expect("error flag raised", system.outputs().error);
    item.expect("ratio output kept", system.outputs().controls.ratio == kept,
                std::to_string(system.outputs().controls.ratio));
    item.expect("lock kept", !lock_fell_after(system, written));
    int ratio = system.read(registers::ratio);
    item.expect("RATIO reads the kept code", ratio == kept, hex(ratio));
    int status = system.read(registers::status);
    item.expect("STATUS ratio refused with lock",
                (status & registers::ratio_refused) && (status & registers::locked), hex(status));

    system.write(registers::control, registers::enable | registers::clear);
    system.run_until(system.time() + 2 * system.reference_period());
    item.expect("error flag cleared", !system.outputs().error);
    status = system.read(registers::status);
    item.expect("STATUS lock only after the clear", status == registers::locked, hex(status));
}

// Locks at N = 18, lets the loop settle and drops the reference for the
// given periods, with ref left at the chosen level
struct Outage {
    double edge;    // s, last edge before the outage
    double missed;  // s, first rising edge missed
    double back;    // s, first rising edge after the return
};

Outage lock_and_drop(Case& item, System& system, int periods, bool stuck_high)
{
    double release = start_up(system, 4, false);
    bool locked = system.run_until([&] { return system.outputs().lock; }, release + coldstart_limit);
    item.expect("locked before the outage", locked);
    system.run_until(system.time() + settle_span);

    const double reference_period = system.reference_period();
    system.clear_records();
    Outage outage;
    outage.edge   = drop_reference(system, periods, stuck_high);
    outage.missed = outage.edge + (stuck_high ? reference_period : reference_period / 2);
    outage.back   = outage.missed + periods * reference_period;
    return outage;
}

// Relock after the return, with no runt on the way
void expect_return(Case& item, System& system, const Outage& outage, double& shortest)
{
    const double period = system.reference_period() / 18;
    system.run_until(outage.back + return_limit + settle_span);
    shortest = system.loop().shortest_period();
    item.expect("no period below 0.97 x 13T/16 of lock", shortest >= shortest_share * period,
                text(shortest * 1e12) + " ps");
    Relock found = measure_relock(system, outage.back);
    item.expect("relock within 2 us of the return", found.time() && *found.time() <= return_limit,
                relock_seen(found));
    expect_running(item, system, 4);
}

// Loss of the reference for some periods, then its return
void outage(Case& item, const ModelSetup& setup, int periods, bool stuck_high,
            double& shortest, double& shortest_clock, long& events)
{
    System system(setup.line, setup.pump, setup.parameters);
    Outage dropped = lock_and_drop(item, system, periods, stuck_high);
    const double missed = dropped.missed;

    if (periods > 8) {
        system.run_until(missed + collapse_limit);
        item.expect("vctrl near vss within 12 ns", system.loop().vctrl() < collapse_level,
                    text(system.loop().vctrl()) + " V");
        system.run_until(dropped.back - system.reference_period() / 4);
        auto lost = first_change(system, missed, [](const ControllerOutputs& out) { return out.ref_lost; });
        item.expect("ref_lost within 100 ns", lost && *lost - missed <= lost_limit,
                    lost ? text((*lost - missed) * 1e9) + " ns" : "never");
        const Controls& controls = system.outputs().controls;
        item.expect("injection and pump off while lost", !controls.inj_en && !controls.pump_en);
    }
    expect_return(item, system, dropped, shortest);
    expect_gate_until_lock(item, system, missed, gate_limit, "first missed edge");
    shortest_clock = system.loop().gated_clock().shortest_period;
    if (periods <= 4)
        item.expect("no reference loss declared",
                    !first_change(system, missed, [](const ControllerOutputs& out) { return out.ref_lost; }));
    int status = system.read(registers::status);
    if (periods > 8)
        item.expect("STATUS reference lost", status & registers::reference_lost, hex(status));
    events += system.events();
}

// A short outage with ref stuck high, which also clips the first windows
// early. Injection and pump must fall soon after the first missed edge, and
// vctrl must not be pumped up before the loop closes again.
void outage_gate(Case& item, const ModelSetup& setup, int periods, long& events)
{
    System system(setup.line, setup.pump, setup.parameters);
    Outage dropped = lock_and_drop(item, system, periods, true);
    const double missed = dropped.missed;
    double lock_vctrl = system.loop().vctrl();
    double ceiling = std::max(lock_vctrl, setup.parameters.vdd / 2) + overshoot_limit;

    // vctrl is sampled until the loop closes again, or the return limit
    double peak   = 0;
    bool   opened = false;
    while (system.time() < dropped.back + return_limit) {
        system.run_until(system.time() + vctrl_step);
        peak = std::max(peak, system.loop().vctrl());
        opened = opened || !system.outputs().controls.pump_en;
        if (opened && system.outputs().controls.pump_en)
            break;
    }

    auto gated = first_change(system, missed, [](const ControllerOutputs& out) {
        return !out.controls.inj_en && !out.controls.pump_en;
    });
    item.expect("injection and pump off within 20 ns", gated && *gated - missed <= gate_limit,
                gated ? text((*gated - missed) * 1e9) + " ns" : "never");
    item.expect("vctrl not pumped above the lock point or vmid before the close", peak <= ceiling,
                text(peak) + " V against " + text(ceiling) + " V");

    double shortest = 1;
    expect_return(item, system, dropped, shortest);
    expect_gate_until_lock(item, system, missed, gate_limit, "first missed edge");
    item.expect("no reference loss declared",
                !first_change(system, missed, [](const ControllerOutputs& out) { return out.ref_lost; }));
    int status = system.read(registers::status);
    item.expect("STATUS lock lost, not reference lost",
                (status & registers::lock_lost) && !(status & registers::reference_lost), hex(status));
    events += system.events();
}

void write_during_search(Case& item, const ModelSetup& setup)
{
    System system(setup.line, setup.pump, setup.parameters);
    double release = start_up(system, 0, false);
    system.run_until(release + 1e-6);
    int status = system.read(registers::status);
    item.expect("busy when the write comes", status & registers::busy, hex(status));
    double written = system.write(registers::ratio, 4);
    system.run_until(written + coldstart_span);
    Relock found = measure_relock(system, written);
    item.expect("lock within 3 us of the write", found.time() && *found.time() <= coldstart_limit,
                relock_seen(found));
    expect_running(item, system, 4);
    item.expect("band spans N = 18", band_spans(setup, system.outputs().controls.band, 4),
                std::to_string(system.outputs().controls.band));
}

void register_access(Case& item, const ModelSetup& setup, int stored_band)
{
    System system(setup.line, setup.pump, setup.parameters);
    system.reset(4);

    int status = system.read(registers::status);
    item.expect("STATUS clear after reset", status == 0, hex(status));
    int control = system.read(registers::control);
    item.expect("CTRL clear after reset", control == 0, hex(control));

    struct Access {
        int address;
        int value;
    };
    for (Access access : {Access{registers::band0 + 2, 0x89}, Access{registers::band0 + 3, 0x05},
                          Access{registers::ratio, 3}}) {
        system.write(access.address, access.value);
        int read = system.read(access.address);
        item.expect("read back of " + hex(access.address), read == access.value,
                    hex(read) + " for " + hex(access.value));
    }
    int untouched = system.read(registers::band0);
    item.expect("BAND0 untouched", untouched == 0, hex(untouched));

    system.write(registers::ratio, 7);
    int ratio = system.read(registers::ratio);
    item.expect("RATIO keeps 3 after a write of 7", ratio == 3, hex(ratio));
    status = system.read(registers::status);
    item.expect("STATUS ratio refused", status == registers::ratio_refused, hex(status));
    item.expect("error pin", system.outputs().error);
    system.write(registers::control, registers::clear);
    status = system.read(registers::status);
    item.expect("STATUS clear after the clear", status == 0, hex(status));

    // A stored valid code is used without a search
    system.write(registers::band0 + 1, registers::band_valid | stored_band);
    system.write(registers::ratio, 1);
    double enabled = system.write(registers::control, registers::enable);
    status = system.read(registers::status);
    item.expect("STATUS busy after enable", status == registers::busy, hex(status));
    control = system.read(registers::control);
    item.expect("CTRL enable reads back", control == registers::enable, hex(control));

    system.run_until(enabled + 1e-6);
    Relock found = measure_relock(system, enabled);
    item.expect("lock from the stored code within 1 us", found.time() && *found.time() <= 1e-6,
                relock_seen(found));
    item.expect("stored band used", system.outputs().controls.band == stored_band,
                std::to_string(system.outputs().controls.band));
    int count = system.read(registers::count);
    item.expect("COUNT untouched, no search ran", count == 0, std::to_string(count));
    status = system.read(registers::status);
    item.expect("STATUS lock only", status == registers::locked, hex(status));
}

// ---- Band search at the end codes and between a pair --------------------------

struct SearchCase {
    std::string      name;
    int              code;         // ratio code
    double           target_code;  // fractional code of the target at vmid
    std::vector<int> trials;
    int              band;
    bool             pass;
    double           kline     = SyntheticLine().kline;
    double           band_step = SyntheticLine().band_step;
};

// Bands 68/60 apart put the pair at counts of exactly 60 and 68 around the
// target of 64 at N = 10. The steeper line keeps the slower code's lock
// point inside 0.30 to 0.40 V.
constexpr double tie_step  = 68.0 / 60;
constexpr double tie_kline = 1.6;

double tie_code(int lower)
{
    return lower + std::log(64.0 / 60) / std::log(tie_step);
}

std::vector<SearchCase> search_cases()
{
    return {
        // Code 0 is counted whenever the target lies below code 1
        {"search_code_0_n10",            0,  0.00, {8, 4, 2, 1, 0},  0, true},
        {"search_below_code_1_n10",      0,  0.75, {8, 4, 2, 1, 0},  1, true},
        // Within half a band step beyond an end code it passes, further it
        // fails. Code 14 is counted after a kept code 15 for the step.
        {"search_below_code_0_n12",      1, -0.40, {8, 4, 2, 1, 0},      0, true},
        {"search_half_step_past_0_n12",  1, -0.60, {8, 4, 2, 1, 0},      0, false},
        {"search_past_code_0_n10",       0, -1.20, {8, 4, 2, 1, 0},      0, false},
        {"search_beyond_code_15_n18",    4, 15.40, {8, 12, 14, 15, 14}, 15, true},
        {"search_half_step_past_15_n18", 4, 15.60, {8, 12, 14, 15, 14}, 15, false},
        {"search_past_code_15_n16",      3, 16.30, {8, 12, 14, 15, 14}, 15, false},
        // The nearer code of the pair, with the last trial kept or not
        {"search_nearer_lower_odd_n14",  2,  9.25, {8, 12, 10, 9, 10},  9, true},
        {"search_nearer_upper_odd_n14",  2,  9.75, {8, 12, 10, 9, 10}, 10, true},
        {"search_nearer_lower_even_n12", 1,  6.25, {8, 4, 6, 7, 6},     6, true},
        {"search_nearer_upper_even_n12", 1,  6.75, {8, 4, 6, 7, 6},     7, true},
        {"search_nearer_upper_n16",      3, 14.75, {8, 12, 14, 15, 14}, 15, true},
        // The slower code on a tie
        {"search_tie_odd_n10",  0, tie_code(3), {8, 4, 2, 3, 4}, 3, true, tie_kline, tie_step},
        {"search_tie_even_n10", 0, tie_code(2), {8, 4, 2, 3, 2}, 2, true, tie_kline, tie_step},
    };
}

void search_end(Case& item, const ModelSetup& setup, const SearchCase& plan, long& events)
{
    LineModel line = line_with_target(setup.parameters, plan.code, plan.target_code, plan.kline,
                                      plan.band_step);
    System system(line, setup.pump, setup.parameters);
    double release = start_up(system, plan.code, false);
    system.run_until(release + coldstart_span);

    std::vector<int> trials = search_trials(system, release);
    item.expect("trial codes " + list(plan.trials), trials == plan.trials, list(trials));

    // The last count is that of the last trial
    double expected = predicted_count(line, setup.parameters, plan.trials.back());
    int count = system.read(registers::count);
    item.expect("COUNT of code " + std::to_string(plan.trials.back()) + " near " + text(expected),
                std::fabs(count - expected) <= 1.5, std::to_string(count));

    if (!plan.pass) {
        expect_failed_search(item, system, setup.parameters, release, plan.code);
        events += system.events();
        return;
    }
    Relock found = measure_relock(system, release);
    item.expect("lock within 3 us", found.time() && *found.time() <= coldstart_limit, relock_seen(found));
    expect_running(item, system, plan.code);
    int band = system.outputs().controls.band;
    item.expect("band " + std::to_string(plan.band), band == plan.band, std::to_string(band));
    item.expect("band spans the target at 0.30 to 0.40 V",
                band_spans(line, setup.parameters, band, plan.code), std::to_string(band));
    int status = system.read(registers::status);
    item.expect("STATUS lock only", status == registers::locked, hex(status));
    events += system.events();
}

// ---- Loss of lock and the lock timeout ------------------------------------------

void lock_at(Case& item, System& system, int code)
{
    double release = start_up(system, code, false);
    bool locked = system.run_until([&] { return system.outputs().lock; }, release + coldstart_limit);
    item.expect("locked at N = " + std::to_string(ratio_of_code(code)) + " first", locked);
    system.run_until(system.time() + settle_span);
}

// A disturbance holds vctrl low, so the ring runs a third slow and the
// windows miss. It is held only until lock falls, because the preset that
// follows must act. A slow ring keeps the gap detector quiet, since every tc
// period then holds a reference edge.
void lock_loss(Case& item, const ModelSetup& setup, long& events)
{
    System system(setup.line, setup.pump, setup.parameters);
    lock_at(item, system, 4);
    system.clear_records();
    const double pushed = system.time();

    while (system.outputs().lock && system.time() < pushed + loss_limit) {
        system.loop().set_vctrl(disturbed_vctrl);
        system.run_until(system.time() + vctrl_step);
    }
    auto fell = first_change(system, pushed, [](const ControllerOutputs& out) { return !out.lock; });
    item.expect("lock flag cleared by the misses within 60 ns", fell.has_value(), "never");
    if (!fell)
        return;

    system.run_until(*fell + return_limit);
    expect_gate_until_lock(item, system, *fell, 0, "lock flag's fall");
    EdgeClock clock(system);
    auto restarted = first_record(system, *fell, [](const ControllerOutputs& out) { return out.controls.restart; });
    item.expect("restart within 20 ns of the loss", restarted && restarted->time - *fell <= reclose_limit,
                restarted ? moment(restarted->time, *fell) : "never");
    if (restarted) {
        const Controls& controls = restarted->outputs.controls;
        item.expect("injection and pump off and preset high at the restart",
                    !controls.inj_en && !controls.pump_en && controls.preset);
        item.expect("restart on a rising edge of ref", clock.rising(restarted->time));
    }
    auto timed_out = first_change(system, pushed, [](const ControllerOutputs& out) { return out.error; });
    item.expect("no lock timeout", !timed_out, moment(timed_out, pushed));

    Relock found = measure_relock(system, *fell);
    item.expect("relock within 1 us of the loss", found.time() && *found.time() <= lock_timeout,
                relock_seen(found));
    expect_running(item, system, 4);
    item.expect("no reference loss declared", !first_change(system, pushed, [](const ControllerOutputs& out) {
                    return out.ref_lost;
                }));
    int status = system.read(registers::status);
    item.expect("STATUS lock and lock lost only", status == (registers::locked | registers::lock_lost),
                hex(status));
    expect_close_rule(item, system, pushed);
    events += system.events();
}

// Lock timeout from a close or a ratio change made with a wrong stored code.
// The retry searches the ratio and locks with the code found.
void expect_retry(Case& item, System& system, const ModelSetup& setup, double closed, int code,
                  int planted, const std::string& from)
{
    auto raised = first_change(system, closed, [](const ControllerOutputs& out) { return out.error; });
    item.expect("lock timeout " + timeout_span() + " after the " + from,
                raised && *raised - closed >= timeout_low && *raised - closed <= timeout_high,
                moment(raised, closed));
    auto locked = first_change(system, closed, [](const ControllerOutputs& out) { return out.lock; });
    item.expect("no lock before the timeout", !locked || (raised && *locked > *raised), moment(locked, closed));
    if (!raised)
        return;

    auto searched = first_record(system, *raised, [](const ControllerOutputs& out) {
        return out.controls.ratio == 0 && out.controls.band == 8;
    });
    item.expect("a search of N = " + std::to_string(ratio_of_code(code)) + " follows", searched.has_value());
    if (searched) {
        const Controls& controls = searched->outputs.controls;
        item.expect("injection and pump off during the search", !controls.inj_en && !controls.pump_en);
    }

    system.run_until(*raised + coldstart_span);
    Relock found = measure_relock(system, *raised);
    item.expect("lock within 3 us of the timeout", found.time() && *found.time() <= coldstart_limit,
                relock_seen(found));
    int status = system.read(registers::status);
    item.expect("STATUS lock and lock timeout", status == (registers::locked | registers::timeout), hex(status));
    item.expect("error flag high", system.outputs().error);

    int band = system.outputs().controls.band;
    item.expect("searched band replaces the planted code " + std::to_string(planted), band != planted,
                std::to_string(band));
    item.expect("searched band spans the target", band_spans(setup, band, code), std::to_string(band));

    system.write(registers::control, registers::enable | registers::clear);
    system.run_until(system.time() + 2 * system.reference_period());
    expect_running(item, system, code);
    status = system.read(registers::status);
    item.expect("STATUS lock only after the clear", status == registers::locked, hex(status));
}

void close_timeout(Case& item, const ModelSetup& setup, long& events)
{
    const int code = 4, planted = 0;
    System system(setup.line, setup.pump, setup.parameters);
    double release = system.reset(reset_periods);
    system.write(registers::band0 + code, registers::band_valid | planted);
    system.write(registers::ratio, code);
    system.write(registers::control, registers::enable);

    system.run_until(release + 2 * lock_timeout);
    auto closed = first_record(system, release, [](const ControllerOutputs& out) {
        return !out.controls.pd && !out.controls.restart;
    });
    item.expect("loop closed with the stored code", closed.has_value());
    if (!closed)
        return;
    const Controls& at_close = closed->outputs.controls;
    item.expect("planted band " + std::to_string(planted) + " at the close",
                at_close.band == planted && at_close.ratio == code, std::to_string(at_close.band));
    expect_retry(item, system, setup, closed->time, code, planted, "close");
    events += system.events();
}

void change_timeout(Case& item, const ModelSetup& setup, long& events)
{
    const int from = 0, code = 4, planted = 0;
    System system(setup.line, setup.pump, setup.parameters);
    lock_at(item, system, from);
    system.write(registers::band0 + code, registers::band_valid | planted);
    system.clear_records();
    double written = system.write(registers::ratio, code);
    system.run_until(written + 2 * lock_timeout);
    item.expect("lock flag cleared by the write", lock_fell_after(system, written));
    auto switched = first_change(system, written, [&](const ControllerOutputs& out) {
        return out.controls.ratio == code && out.controls.band == planted;
    });
    item.expect("ratio and planted band on the outputs within 20 ns of the write",
                switched && *switched - written <= reclose_limit, moment(switched, written));
    expect_retry(item, system, setup, written, code, planted, "ratio change");
    events += system.events();
}

// A line whose gain has collapsed: the search passes, but the nearest code is
// 3.7% off and vctrl moves the ring by 1% at most, so neither close can lock.
// The second timeout leaves the loop open until a RATIO write.
void double_timeout(Case& item, const ModelSetup& setup, long& events)
{
    const int code = 4;
    LineModel line = line_with_target(setup.parameters, code, 9.4, 0.03);
    System system(line, setup.pump, setup.parameters);
    double release = start_up(system, code, false);
    system.run_until(release + 3 * coldstart_span);

    // A close is a fall of restart after a rise. restart is high from reset,
    // and its first fall starts the search.
    std::vector<double> closes;
    bool restart = true, raised_again = false;
    for (const OutputChange& change : system.changes()) {
        bool now = change.outputs.controls.restart;
        if (change.time > release && now && !restart)
            raised_again = true;
        if (change.time > release && !now && restart && raised_again) {
            closes.push_back(change.time);
            raised_again = false;
        }
        restart = now;
    }
    item.expect("two closes", closes.size() == 2, std::to_string(closes.size()));
    item.expect("never locked", !first_change(system, release, [](const ControllerOutputs& out) { return out.lock; }));
    if (closes.size() != 2)
        return;

    auto raised = first_change(system, closes[0], [](const ControllerOutputs& out) { return out.error; });
    item.expect("first lock timeout " + timeout_span() + " after the close",
                raised && *raised - closes[0] >= timeout_low && *raised - closes[0] <= timeout_high,
                moment(raised, closes[0]));
    auto enabled = first_change(system, closes[1], [](const ControllerOutputs& out) {
        return out.controls.inj_en && out.controls.pump_en;
    });
    item.expect("injection and pump on after the second close", enabled.has_value());
    if (!enabled)
        return;
    auto opened = first_change(system, *enabled, [](const ControllerOutputs& out) {
        return !out.controls.inj_en && !out.controls.pump_en;
    });
    item.expect("loop opened " + timeout_span() + " after the second close",
                opened && *opened - closes[1] >= timeout_low && *opened - closes[1] <= timeout_high,
                moment(opened, closes[1]));
    if (opened) {
        item.expect("left open for 2 us", !first_change(system, *opened, [](const ControllerOutputs& out) {
                        return out.controls.inj_en || out.controls.pump_en || out.controls.restart;
                    }) && system.time() >= *opened + fail_hold_span);
    }
    const ControllerOutputs& out = system.outputs();
    item.expect("preset high, injection and pump off", out.controls.preset && !out.controls.inj_en
                                                          && !out.controls.pump_en);
    item.expect("error flag high", out.error);
    int status = system.read(registers::status);
    item.expect("STATUS lock timeout only, not busy", status == registers::timeout, hex(status));
    int entry = system.read(registers::band0 + code);
    item.expect("BAND4 valid from the search", entry & registers::band_valid, hex(entry));

    // A RATIO write closes the loop again
    system.clear_records();
    double written = system.write(registers::ratio, code);
    system.run_until(written + 100e-9);
    auto again = first_change(system, written, [](const ControllerOutputs& out) { return out.controls.restart; });
    item.expect("a RATIO write closes the loop again within 20 ns", again && *again - written <= reclose_limit,
                moment(again, written));
    events += system.events();
}

// ---- Ratio change to a band never searched --------------------------------------

void relock_unsearched(Case& item, const ModelSetup& setup, int from, int to, long& events)
{
    System system(setup.line, setup.pump, setup.parameters);
    lock_at(item, system, from);
    int entry = system.read(registers::band0 + to);
    item.expect("BAND" + std::to_string(to) + " not valid before the change", !(entry & registers::band_valid),
                hex(entry));

    system.clear_records();
    double written = system.write(registers::ratio, to);
    system.run_until(written + coldstart_span);
    item.expect("lock flag cleared by the write", lock_fell_after(system, written));

    auto searched = first_record(system, written, [](const ControllerOutputs& out) {
        return out.controls.ratio == 0 && out.controls.band == 8;
    });
    item.expect("search starts within 20 ns of the write",
                searched && searched->time - written <= reclose_limit,
                searched ? text((searched->time - written) * 1e9) + " ns" : "never");
    if (searched) {
        const Controls& controls = searched->outputs.controls;
        item.expect("injection and pump off, preset high during the search",
                    !controls.inj_en && !controls.pump_en && controls.preset);
    }
    std::vector<int> trials = search_trials(system, written);
    item.expect("five trial codes", trials.size() == 5, list(trials));

    Relock found = measure_relock(system, written);
    item.expect("lock within 3 us of the write", found.time() && *found.time() <= coldstart_limit,
                relock_seen(found));
    expect_running(item, system, to);
    int band = system.outputs().controls.band;
    item.expect("band spans the target at 0.30 to 0.40 V", band_spans(setup, band, to), std::to_string(band));
    int status = system.read(registers::status);
    item.expect("STATUS lock only", status == registers::locked, hex(status));
    entry = system.read(registers::band0 + from);
    item.expect("BAND" + std::to_string(from) + " still valid", entry & registers::band_valid, hex(entry));
    events += system.events();
}

// ---- Order of the recovery after a reference loss -------------------------------

// Injection and pump off, preset, codes, counter restart on ref, then enable
void recover_order(Case& item, const ModelSetup& setup, int periods, long& events)
{
    System system(setup.line, setup.pump, setup.parameters);
    Outage dropped = lock_and_drop(item, system, periods, false);
    const double missed = dropped.missed;
    const double period = system.reference_period();
    double shortest = 1;
    expect_return(item, system, dropped, shortest);
    expect_gate_until_lock(item, system, missed, gate_limit, "first missed edge");
    EdgeClock clock(system);

    auto off = first_change(system, missed, [](const ControllerOutputs& out) {
        return !out.controls.inj_en && !out.controls.pump_en;
    });
    item.expect("injection and pump off within 20 ns", off && *off - missed <= gate_limit, moment(off, missed));
    auto preset = first_change(system, missed, [](const ControllerOutputs& out) { return out.controls.preset; });
    item.expect("preset after injection and pump are off", preset && off && *preset >= *off,
                moment(preset, missed));
    if (!off || !preset)
        return;
    auto restarted = first_change(system, *preset, [](const ControllerOutputs& out) { return out.controls.restart; });
    item.expect("restart after the preset", restarted && *restarted > *preset, moment(restarted, missed));
    if (!restarted)
        return;
    item.expect("restart after 100 periods of pump settling from the return",
                *restarted - dropped.back >= pump_settle * period - edge_tolerance,
                moment(restarted, dropped.back));
    auto released = first_change(system, *restarted, [](const ControllerOutputs& out) { return !out.controls.restart; });
    item.expect("counter held for 2 periods", released && std::fabs(*released - *restarted - load_periods * period) < edge_tolerance,
                moment(released, *restarted));
    if (!released)
        return;
    item.expect("restart raised and released on rising edges of ref",
                clock.rising(*restarted) && clock.rising(*released));
    auto injected = first_change(system, *restarted, [](const ControllerOutputs& out) { return out.controls.inj_en; });
    item.expect("injection on half a period after the restart",
                injected && std::fabs(*injected - *restarted - period / 2) < edge_tolerance,
                moment(injected, *restarted));
    auto enabled = first_record(system, *released, [](const ControllerOutputs& out) {
        return out.controls.pump_en;
    });
    item.expect("injection and pump on after the release", enabled.has_value());
    if (!enabled)
        return;
    const Controls& on = enabled->outputs.controls;
    item.expect("injection and pump together with the preset's fall", on.inj_en && on.pump_en && !on.preset);
    item.expect("enable on the falling edge after the release",
                std::fabs(enabled->time - *released - period / 2) < edge_tolerance,
                moment(enabled->time, *released));

    // Held from the first step to the enable
    int entry = system.read(registers::band0 + 4) & registers::band_code;
    bool on_early = false, preset_dropped = false, codes_moved = false;
    int  restart_rises = 0;
    bool restart_before = false;
    for (const OutputChange& change : system.changes()) {
        if (change.time < *off || change.time >= enabled->time) {
            restart_before = change.outputs.controls.restart;
            continue;
        }
        const Controls& controls = change.outputs.controls;
        on_early = on_early || controls.pump_en || (controls.inj_en && change.time < *restarted);
        preset_dropped = preset_dropped || (change.time >= *preset && !controls.preset);
        codes_moved = codes_moved
                   || (change.time >= *restarted && (controls.ratio != 4 || controls.band != entry));
        restart_rises += controls.restart && !restart_before;
        restart_before = controls.restart;
    }
    item.expect("pump off until the enable, injection off until the restart", !on_early);
    item.expect("preset held until the enable", !preset_dropped);
    item.expect("codes of RATIO and BAND4 from the restart to the enable", !codes_moved);
    item.expect("one restart", restart_rises == 1, std::to_string(restart_rises));
    events += system.events();
}

// ---- Lock timeout in RECOVER ----------------------------------------------------

// The reference comes back at a twentieth of its rate, one period kept in
// every twenty. Each gap outlasts the watchdog's 8 tc periods, so lost is
// raised again before every edge that the ref domain sees, and RECOVER times
// out on its own slow clock. The loop stays open in FAIL once the reference
// is whole again, until a RATIO write closes it.
constexpr int sparse_share = 20;

void recover_timeout(Case& item, const ModelSetup& setup, int periods, long& events)
{
    System system(setup.line, setup.pump, setup.parameters);
    Outage dropped = lock_and_drop(item, system, periods, false);
    const double period = system.reference_period();
    const double sparse = sparse_share * period;
    const int kept = timeout_cycles + 20;
    for (int index = 0; index < kept; ++index) {
        double rise = dropped.back + index * sparse;
        system.add_outage(rise + period - 0.1e-9, rise + sparse - 0.1e-9);
    }
    const double whole = dropped.back + kept * sparse;
    system.run_until(whole + fail_hold_span);

    auto timed_out = first_change(system, dropped.back, [](const ControllerOutputs& out) { return out.error; });
    item.expect("error raised after " + std::to_string(timeout_cycles) + " cycles of the slow reference",
                timed_out && *timed_out - dropped.back >= (timeout_cycles - 2) * sparse
                    && *timed_out - dropped.back <= (timeout_cycles + 4) * sparse,
                timed_out ? text((*timed_out - dropped.back) / sparse) + " slow cycles" : "never");
    auto closing = [](const ControllerOutputs& out) {
        return out.controls.restart || out.controls.pump_en || out.controls.clk_en || out.lock;
    };
    auto opened = first_change(system, dropped.edge, [&](const ControllerOutputs& out) { return !closing(out); });
    auto closed = opened ? first_change(system, *opened, closing) : std::nullopt;
    item.expect("loop open and lock cleared within 4 slow cycles of the return",
                opened && *opened <= dropped.back + 4 * sparse, moment(opened, dropped.back));
    item.expect("no restart, pump, clk_en or lock after that", !closed, moment(closed, dropped.back));
    const ControllerOutputs& open = system.outputs();
    item.expect("loop open with preset high and the error flag",
                !open.controls.inj_en && !open.controls.pump_en && open.controls.preset && open.error);
    int status = system.read(registers::status);
    int flags = registers::timeout | registers::reference_lost | registers::lock_lost;
    item.expect("STATUS lock timeout, reference lost and lock lost", (status & flags) == flags, hex(status));

    system.write(registers::control, registers::enable | registers::clear);
    system.clear_records();
    double written = system.write(registers::ratio, 4);
    system.run_until(written + return_limit);
    Relock found = measure_relock(system, written);
    item.expect("relock within 2 us of a RATIO write", found.time() && *found.time() <= return_limit,
                relock_seen(found));
    expect_running(item, system, 4);
    events += system.events();
}

// ---- Launch edge of the codes ------------------------------------------------------

// Calibrate-all, ratio changes, a band write while running and an outage.
// The five searches alone change the codes 25 times.
void codes_on_falling(Case& item, const ModelSetup& setup, long& events)
{
    System system(setup.line, setup.pump, setup.parameters);
    double release = start_up(system, 0, true);
    bool locked = system.run_until([&] { return system.outputs().lock; }, release + calibrate_limit);
    item.expect("lock after calibrate-all", locked);

    for (int code : {4, 1, 3}) {
        double written = system.write(registers::ratio, code);
        system.run_until(written + relock_span);
        item.expect("locked at N = " + std::to_string(ratio_of_code(code)), system.outputs().lock);
    }

    // A band write never moves the band of a running loop
    int band = system.outputs().controls.band;
    system.write(registers::band0 + 3, registers::band_valid | (band ^ 1));
    system.run_until(system.time() + settle_span);
    item.expect("band held through a write of BAND3", system.outputs().controls.band == band,
                std::to_string(system.outputs().controls.band));
    system.write(registers::band0 + 3, registers::band_valid | band);

    drop_reference(system, 3, false);
    system.run_until(system.time() + return_limit);
    item.expect("locked after an outage", system.outputs().lock);
    expect_launch_edges(item, system, release, 25);
    expect_close_rule(item, system, release);
    events += system.events();
}

// ---- Gate over back-to-back ratio writes -------------------------------------------

// Writes to N = 18, back to N = 10 at once and to N = 18 again
// before lock. The gate stays closed from the first write to the last lock
// flag, while the ring's period comes up to 20% short of the locked one.
void gate_back_to_back(Case& item, const ModelSetup& setup, long& events)
{
    System system(setup.line, setup.pump, setup.parameters);
    double release = start_up(system, 0, true);
    bool locked = system.run_until([&] { return system.outputs().lock; }, release + calibrate_limit);
    item.expect("lock after calibrate-all", locked);
    system.run_until(system.time() + settle_span);

    system.clear_records();
    double first = system.write(registers::ratio, 4);
    system.write(registers::ratio, 0);
    system.run_until(system.time() + 5 * system.reference_period());
    double last = system.write(registers::ratio, 4);
    item.expect("lock flag low at the last write", !system.outputs().lock);
    system.run_until(last + relock_span);

    Relock found = measure_relock(system, last);
    item.expect("relock within 200 ns of the last write", found.time() && *found.time() <= relock_limit,
                relock_seen(found));
    expect_running(item, system, 4);
    expect_gated_clock(item, system, first, ratio_of_code(4));

    int rises = 0;
    bool before = true;
    for (const OutputChange& change : system.changes()) {
        rises += change.outputs.controls.clk_en && !before;
        before = change.outputs.controls.clk_en;
    }
    item.expect("one rise of clk_en after the first write", rises == 1, std::to_string(rises));
    events += system.events();
}

}  // namespace

// ==============================================================================
// Bench
// ==============================================================================

int run_logic(const Arguments& arguments, std::ostream& out, std::ostream& err)
{
    std::clock_t cpu_start = std::clock();
    ModelSetup setup = load_setup(arguments, true);
    LineModel shifted = read_line_model(read_model_table(arguments.text("--shifted-line")),
                                        setup.parameters.vdd);
    Bench bench(err);
    long events = 0;

    for (int code = 0; code < ratio_codes; ++code)
        bench.run("cold_start_" + ratio_name(code),
                  [&](Case& item) { cold_start(item, setup, code, events); });

    System chain(setup.line, setup.pump, setup.parameters);
    std::vector<int> codes;
    bench.run("calibrate_all", [&](Case& item) { calibrate_all(item, chain, setup, codes); });
    for (const auto& change : ratio_changes())
        bench.run("relock_" + ratio_name(change.first) + "_" + ratio_name(change.second),
                  [&](Case& item) { relock(item, chain, codes, change.first, change.second); });
    events += chain.events();

    bench.run("impossible_search", [&](Case& item) { impossible_search(item, setup, shifted); });

    // A failed start shows as the first check of each refusal case
    System refusal(setup.line, setup.pump, setup.parameters);
    try {
        double release = start_up(refusal, 2, false);
        refusal.run_until([&] { return refusal.outputs().lock; }, release + coldstart_limit);
        refusal.run_until(refusal.time() + settle_span);
    } catch (const MeasureError&) {
    }
    for (int reserved = 5; reserved <= 7; ++reserved)
        bench.run("reserved_ratio_" + std::to_string(reserved),
                  [&](Case& item) { reserved_ratio(item, refusal, reserved); });
    events += refusal.events();

    double shortest_low = 0, shortest_high = 0, shortest_outage = 1;
    double clock_low = 0, clock_high = 0, clock_outage = 1;
    const int lost_periods = static_cast<int>(outage_span * setup.parameters.reference_hz);
    bench.run("reference_loss_low",
              [&](Case& item) { outage(item, setup, lost_periods, false, shortest_low, clock_low, events); });
    bench.run("reference_loss_high",
              [&](Case& item) { outage(item, setup, lost_periods, true, shortest_high, clock_high, events); });
    for (int periods = 1; periods <= 8; ++periods) {
        double shortest = 1, shortest_clock = 1;
        bench.run("outage_" + std::to_string(periods), [&](Case& item) {
            outage(item, setup, periods, false, shortest, shortest_clock, events);
        });
        shortest_outage = std::min(shortest_outage, shortest);
        clock_outage = std::min(clock_outage, shortest_clock);
    }
    bench.run("outage_gate", [&](Case& item) { outage_gate(item, setup, 2, events); });

    for (const SearchCase& plan : search_cases())
        bench.run(plan.name, [&](Case& item) { search_end(item, setup, plan, events); });

    bench.run("lock_loss", [&](Case& item) { lock_loss(item, setup, events); });
    bench.run("close_timeout", [&](Case& item) { close_timeout(item, setup, events); });
    bench.run("change_timeout", [&](Case& item) { change_timeout(item, setup, events); });
    bench.run("double_timeout", [&](Case& item) { double_timeout(item, setup, events); });
    bench.run("relock_unsearched_n10_n16", [&](Case& item) { relock_unsearched(item, setup, 0, 3, events); });
    bench.run("relock_unsearched_n18_n12", [&](Case& item) { relock_unsearched(item, setup, 4, 1, events); });
    bench.run("recover_order_gap", [&](Case& item) { recover_order(item, setup, 2, events); });
    bench.run("recover_order_lost", [&](Case& item) { recover_order(item, setup, lost_periods, events); });
    bench.run("recover_timeout", [&](Case& item) { recover_timeout(item, setup, lost_periods, events); });
    bench.run("codes_on_falling", [&](Case& item) { codes_on_falling(item, setup, events); });
    bench.run("gate_back_to_back", [&](Case& item) { gate_back_to_back(item, setup, events); });

    bench.run("write_during_search", [&](Case& item) { write_during_search(item, setup); });
    int stored = codes.size() > 1 && codes[1] >= 0 ? codes[1] : 7;
    bench.run("registers", [&](Case& item) { register_access(item, setup, stored); });

    Report report(out);
    report.figure("failures", bench.failures());
    report.figure("cases", bench.cases());
    for (const auto& shortest : {std::make_pair("loss_shortest_period_ps", std::min(shortest_low, shortest_high)),
                                 std::make_pair("outage_shortest_period_ps", shortest_outage),
                                 std::make_pair("loss_shortest_clk_out_ps", std::min(clock_low, clock_high)),
                                 std::make_pair("outage_shortest_clk_out_ps", clock_outage)})
        if (shortest.second > 0 && shortest.second < 1)
            report.figure(shortest.first, shortest.second * 1e12);
    report.figure("events", events);
    report.figure("cpu_s", double(std::clock() - cpu_start) / CLOCKS_PER_SEC);
    return bench.failures() == 0 ? 0 : 1;
}
