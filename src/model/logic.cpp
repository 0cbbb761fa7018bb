// ==============================================================================
// logic.cpp    Self-checking bench of the controller around the model
// ==============================================================================

#include "figures.hpp"

#include "gain.hpp"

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

bool band_spans(const ModelSetup& setup, int band, int code)
{
    auto vctrl = vctrl_for_lock(setup.line, setup.parameters, band, ratio_of_code(code));
    return vctrl && *vctrl >= window_low && *vctrl <= window_high;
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

std::optional<double> first_change(const System& system, double start,
                                   const std::function<bool(const ControllerOutputs&)>& test)
{
    for (const OutputChange& change : system.changes())
        if (change.time >= start && test(change.outputs))
            return change.time;
    return std::nullopt;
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
}

void impossible_search(Case& item, const ModelSetup& setup, const LineModel& shifted)
{
    System system(shifted, setup.pump, setup.parameters);
    double release = start_up(system, 4, false);
    system.run_until(release + coldstart_span);

    auto raised = first_change(system, release, [](const ControllerOutputs& out) { return out.error; });
    item.expect("error flag raised within 3 us",
                raised && *raised - release <= coldstart_limit,
                raised ? text((*raised - release) * 1e6) + " us" : "never");
    item.expect("error flag still high", system.outputs().error);
    item.expect("never locked", !first_change(system, release,
                                              [](const ControllerOutputs& out) { return out.lock; }));
    bool closed = first_change(system, release, [](const ControllerOutputs& out) {
                      return out.controls.inj_en || out.controls.pump_en;
                  }).has_value();
    item.expect("loop left open", !closed);
    item.expect("vctrl held at the preset", std::fabs(system.loop().vctrl() - setup.parameters.vdd / 2) < 1e-3,
                text(system.loop().vctrl()) + " V");

    int status = system.read(registers::status);
    item.expect("STATUS search error, not busy, no lock",
                (status & registers::search_error) && !(status & (registers::busy | registers::locked)),
                hex(status));
    int entry = system.read(registers::band0 + 4);
    item.expect("BAND4 not valid", !(entry & registers::band_valid), hex(entry));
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
            double& shortest, long& events)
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
    const int lost_periods = static_cast<int>(outage_span * setup.parameters.reference_hz);
    bench.run("reference_loss_low",
              [&](Case& item) { outage(item, setup, lost_periods, false, shortest_low, events); });
    bench.run("reference_loss_high",
              [&](Case& item) { outage(item, setup, lost_periods, true, shortest_high, events); });
    for (int periods = 1; periods <= 8; ++periods) {
        double shortest = 1;
        bench.run("outage_" + std::to_string(periods),
                  [&](Case& item) { outage(item, setup, periods, false, shortest, events); });
        shortest_outage = std::min(shortest_outage, shortest);
    }
    bench.run("outage_gate", [&](Case& item) { outage_gate(item, setup, 2, events); });

    bench.run("write_during_search", [&](Case& item) { write_during_search(item, setup); });
    int stored = codes.size() > 1 && codes[1] >= 0 ? codes[1] : 7;
    bench.run("registers", [&](Case& item) { register_access(item, setup, stored); });

    Report report(out);
    report.figure("failures", bench.failures());
    report.figure("cases", bench.cases());
    for (const auto& shortest : {std::make_pair("loss_shortest_period_ps", std::min(shortest_low, shortest_high)),
                                 std::make_pair("outage_shortest_period_ps", shortest_outage)})
        if (shortest.second > 0 && shortest.second < 1)
            report.figure(shortest.first, shortest.second * 1e12);
    report.figure("events", events);
    report.figure("cpu_s", double(std::clock() - cpu_start) / CLOCKS_PER_SEC);
    return bench.failures() == 0 ? 0 : 1;
}
