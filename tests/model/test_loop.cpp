// ==============================================================================
// test_loop.cpp    Tests of the event-driven loop
// ==============================================================================

#include "check.hpp"

#include "gain.hpp"
#include "reference.hpp"
#include "step.hpp"

#include <cmath>
#include <string>

namespace {

constexpr double reference_hz     = 250e6;
constexpr double reference_period = 4e-9;
constexpr double kline            = 1.3;
constexpr double vdd              = 0.7;
constexpr double vmid             = 0.35;
constexpr int    test_band        = 9;
constexpr double ps               = 1e-12;

// Period linear in vctrl with -(dT/dvctrl)/T = kline at 0.35 V, where band 9
// runs at 4.5 GHz; the other bands are 9.5% apart.
LineModel linear_line()
{
    Table table;
    table.names = {"band", "vctrl", "period"};
    table.columns.assign(3, {});
    for (int band = 0; band < model_bands; ++band) {
        double middle = reference_period / 18 * std::pow(1.095, test_band - band);
        for (int step = 0; step <= 14; ++step) {
            double vctrl = 0.05 * step;
            table.columns[0].push_back(band);
            table.columns[1].push_back(vctrl);
            table.columns[2].push_back(middle * (1 - kline * (vctrl - vmid)));
        }
    }
    return read_line_model(table, vdd);
}

PumpModel flat_pump(double up, double down)
{
    Table table;
    table.names = {"vctrl", "iup", "idn"};
    table.columns = {{0, 0.35, 0.7}, {up, up, up}, {down, down, down}};
    return read_pump_model(table, vdd);
}

LoopParameters parameters(double cloop)
{
    LoopParameters result;
    result.vdd          = vdd;
    result.cloop        = cloop;
    result.reference_hz = reference_hz;
    return result;
}

double line_period()
{
    return reference_period / 18;
}

Controls closed(int ratio_code = 4)
{
    Controls controls;
    controls.ratio   = ratio_code;
    controls.band    = test_band;
    controls.inj_en  = true;
    controls.pump_en = true;
    controls.pd      = false;
    return controls;
}

std::string label(const std::string& base, double value)
{
    return base + " " + std::to_string(value);
}

// ---- Settling ----------------------------------------------------------------

void test_settling(Check& check)
{
    const LineModel line = linear_line();
    const PumpModel pump = flat_pump(40e-6, 40e-6);

    struct Case {
        double cloop;
        double error;
    };
    for (Case item : {Case{0.69e-12, 20 * ps}, Case{0.69e-12, -20 * ps}, Case{1.38e-12, 20 * ps}}) {
        const double gain = reference_period * kline * 40e-6 / item.cloop;
        StepSettings settings;
        settings.ratio  = 18;
        settings.band   = test_band;
        settings.error  = item.error;
        settings.kind   = StepKind::frequency;
        settings.cycles = 8;
        StepResult result = step_response(line, pump, parameters(item.cloop), settings);

        std::string name = label("settling G", gain) + " E " + std::to_string(item.error / ps);
        // The up pulse of a late line starts before its own edge and speeds
        // the line up for that time, 15 fs at 20 ps.
        check.near((name + " first error").c_str(), result.errors[0].error / ps, item.error / ps, 0.05);
        for (int k = 0; k + 1 < settings.cycles; ++k) {
            double ratio = result.errors[k + 1].error / result.errors[k].error;
            check.near((name + " ratio " + std::to_string(k + 1)).c_str(), ratio, 1 - gain,
                       0.01 * (1 - gain));
        }
        bool kept = true;
        for (const PhaseError& error : result.errors)
            kept = kept && error.error * item.error > 0;
        check.truth((name + " sign kept").c_str(), kept);
        check.truth((name + " injected").c_str(), result.cycles[0].kind == Injection::injected);
    }

    // A phase step from lock is cleared by the injection, and the pump's
    // answer to it leaves -G E at the next injection.
    const double gain = reference_period * kline * 40e-6 / 0.69e-12;
    StepSettings settings;
    settings.ratio  = 18;
    settings.band   = test_band;
    settings.error  = 20 * ps;
    settings.cycles = 4;
    StepResult phase = step_response(line, pump, parameters(0.69e-12), settings);
    check.near("phase step first error", phase.errors[0].error / ps, 20, 0.05);
    check.near("phase step second over first", phase.errors[1].error / phase.errors[0].error,
               -gain, 0.01 * gain);
    check.near("phase step third over second", phase.errors[2].error / phase.errors[1].error,
               1 - gain, 0.01 * (1 - gain));
}

// ---- Window clip -------------------------------------------------------------

// Phase step at N = 18 with the pump off, so only the injection acts
StepSettings unpumped_step(double error, int cycles)
{
    StepSettings settings;
    settings.ratio  = 18;
    settings.band   = test_band;
    settings.error  = error;
    settings.cycles = cycles;
    settings.pump   = false;
    return settings;
}

void test_clip(Check& check)
{
    const LineModel line = linear_line();
    const PumpModel pump = flat_pump(40e-6, 40e-6);
    const double clip = 3 * line_period() / 16;

    for (double error : {100 * ps, -100 * ps}) {
        StepResult result = step_response(line, pump, parameters(0.69e-12), unpumped_step(error, 4));

        double sign = error > 0 ? 1 : -1;
        std::string name = label("clip", error / ps);
        check.near((name + " second error").c_str(), result.errors[1].error / ps,
                   (error - sign * clip) / ps, 0.01);
        check.near((name + " third error").c_str(), result.errors[2].error / ps,
                   (error - 2 * sign * clip) / ps, 0.01);
        check.near((name + " inside the window").c_str(), result.errors[3].error / ps, 0, 0.01);

        Injection outside = error > 0 ? Injection::early : Injection::late;
        check.truth((name + " first clipped").c_str(), result.cycles[0].kind == outside);
        check.truth((name + " second clipped").c_str(), result.cycles[1].kind == outside);
        check.truth((name + " third injected").c_str(), result.cycles[2].kind == Injection::injected);

        // Each count still holds N periods, of which the last is shortened
        // or stretched by the clip
        double interval = result.cycles[1].time - result.cycles[0].time;
        check.near((name + " interval").c_str(), interval / ps,
                   (18 * line_period() - sign * clip) / ps, 0.01);
    }

    // A window centred a tenth of a period late clips at 0.1 - 3/16 before
    // the own edge and at 0.1 + 3/16 after it
    for (double error : {100 * ps, -100 * ps}) {
        LoopParameters late = parameters(0.69e-12);
        late.window_centre = 0.1;
        StepResult result = step_response(line, pump, late, unpumped_step(error, 2));
        double reach = (error > 0 ? 3.0 / 16 - 0.1 : 3.0 / 16 + 0.1) * line_period();
        double sign = error > 0 ? 1 : -1;
        check.near(label("late window clip", error / ps).c_str(), result.errors[1].error / ps,
                   (error - sign * reach) / ps, 0.01);
    }
    check.fails("window wider than 7/16", [&] {
        LoopParameters wide = parameters(0.69e-12);
        wide.window_width = 0.45;
        AnalogLoop loop(line, pump, wide);
    }, "the width must lie in (0, 7/16]");
    check.fails("window that misses the own edge", [&] {
        LoopParameters off = parameters(0.69e-12);
        off.window_centre = 0.2;
        AnalogLoop loop(line, pump, off);
    }, "hold the own edge");

    // Without injection the error stays
    StepSettings settings = unpumped_step(100 * ps, 3);
    settings.inject = false;
    StepResult free = step_response(line, pump, parameters(0.69e-12), settings);
    check.near("free ring keeps its error", free.errors[2].error / ps, 100, 0.01);
    check.truth("free ring not injected", free.cycles[0].kind == Injection::free);
}

// ---- PFD, pump, leakage and preset --------------------------------------------

// The loop in lock at 4.5 GHz with the first reference edge E before the own edge
struct Locked {
    AnalogLoop loop;
    Reference  reference;
    double     first_rise;

    Locked(const LineModel& line, const PumpModel& pump, const LoopParameters& parameters,
           double error, Controls controls = closed())
        : loop(line, pump, parameters),
          reference(reference_hz, 18 * line_period() - error, 18 * line_period() - error - 2e-9),
          first_rise(18 * line_period() - error)
    {
        loop.set_vctrl(vmid);
        loop.start(controls);
        loop.set_reference_level(reference.level_before_start());
    }

    void run(double until) { run_open(loop, reference, until); }
};

void test_pump(Check& check)
{
    const LineModel line = linear_line();
    const PumpModel pump = flat_pump(44e-6, 36e-6);
    const double cloop = 0.69e-12;
    const double reset = 35 * ps;

    for (double error : {20 * ps, -20 * ps}) {
        Locked locked(line, pump, parameters(cloop), error);
        locked.run(locked.first_rise + 1e-9);
        double expected = error > 0 ? (44e-6 * (error + reset) - 36e-6 * reset) / cloop
                                    : (44e-6 * reset - 36e-6 * (-error + reset)) / cloop;
        std::string name = label("pump charge", error / ps);
        check.near(name.c_str(), (locked.loop.vctrl() - vmid) * 1e3, expected * 1e3,
                   0.005 * std::fabs(expected) * 1e3);
    }

    // Leakage in lock, both signs
    for (double leakage : {5e-9, -5e-9}) {
        LoopParameters settings = parameters(cloop);
        settings.leakage = leakage;
        Controls controls = closed();
        controls.pump_en = false;
        Locked locked(line, pump, settings, 0, controls);
        locked.run(100e-9);
        std::string name = label("leakage", leakage);
        check.near(name.c_str(), (locked.loop.vctrl() - vmid) * 1e3,
                   -leakage * 100e-9 / cloop * 1e3, 0.01 * std::fabs(leakage) * 100e-9 / cloop * 1e3);
    }

    // Preset from 0 V with a 1 ns time constant
    {
        Controls controls = closed();
        controls.pump_en = false;
        controls.preset  = true;
        Locked locked(line, pump, parameters(cloop), 0, controls);
        locked.loop.set_vctrl(0);
        locked.run(1e-9);
        check.near("preset after one time constant", locked.loop.vctrl(), vmid * (1 - std::exp(-1.0)),
                   0.01 * vmid);
        locked.run(10e-9);
        check.near("preset settled", locked.loop.vctrl(), vmid, 1e-3);
    }
}

// ---- Loss of reference -------------------------------------------------------

void test_reference_loss(Check& check)
{
    const LineModel line = linear_line();
    const PumpModel pump = flat_pump(40e-6, 40e-6);
    const double cloop = 0.69e-12;

    // Stuck low after the falling edge at 6 ns. The own edge at 8 ns turns
    // down on, and nothing turns it off.
    {
        Locked locked(line, pump, parameters(cloop), 0);
        locked.reference.add_outage(6.5e-9, 200e-9);
        locked.run(8e-9 + 3e-9);
        check.near("down held for 3 ns", vmid - locked.loop.vctrl(), 40e-6 * 3e-9 / cloop,
                   0.01 * 40e-6 * 3e-9 / cloop);
        locked.run(8e-9 + 7e-9);
        check.near("vctrl at vss within 7 ns", locked.loop.vctrl(), 0, 1e-3);
    }

    // Stuck high with the pump off: every window opens on a high reference
    // and shortens the Nth period to 13T/16.
    {
        Controls controls = closed();
        controls.pump_en = false;
        Locked locked(line, pump, parameters(cloop), 0, controls);
        locked.reference.add_outage(8.5e-9, 200e-9);
        locked.run(60e-9);
        check.near("stuck high shortest period", locked.loop.shortest_period() / ps,
                   13 * line_period() / 16 / ps, 0.01);
        check.truth("stuck high clipped", locked.loop.cycles().back().kind == Injection::early);
    }

    // Stuck low with the pump off stretches the Nth period instead
    {
        Controls controls = closed();
        controls.pump_en = false;
        Locked locked(line, pump, parameters(cloop), 0, controls);
        locked.reference.add_outage(6.5e-9, 200e-9);
        locked.run(60e-9);
        check.near("stuck low shortest period", locked.loop.shortest_period() / ps,
                   line_period() / ps, 0.01);
        const auto& cycles = locked.loop.cycles();
        check.truth("stuck low clipped", cycles.back().kind == Injection::late);
        check.near("stuck low count", (cycles.back().time - cycles[cycles.size() - 2].time) / ps,
                   (18 + 3.0 / 16) * line_period() / ps, 0.01);
    }
}

// ---- Bias, counter and restart -----------------------------------------------

void test_counter(Check& check)
{
    const LineModel line = linear_line();
    const PumpModel pump = flat_pump(40e-6, 40e-6);
    LoopParameters settings = parameters(0.69e-12);
    settings.bias_start = 100e-9;

    Controls controls = closed();
    controls.inj_en  = false;
    controls.pump_en = false;

    // Bias start: the ring runs from 100 ns after pd falls
    {
        AnalogLoop loop(line, pump, settings);
        loop.set_vctrl(vmid);
        Controls down = controls;
        down.pd = true;
        loop.start(down);
        loop.apply(controls);
        Reference reference(reference_hz, 1e-9, 0);
        run_open(loop, reference, 200e-9);
        check.truth("no count before the bias", !loop.cycles().empty()
                                                && loop.cycles().front().time > 100e-9);
        if (!loop.cycles().empty())
            check.near("first count after the bias", (loop.cycles().front().time - 100e-9) / ps,
                       18 * line_period() / ps, 0.01);
    }

    // Ratio and band are taken at the load instant only
    {
        AnalogLoop loop(line, pump, settings);
        loop.set_vctrl(vmid);
        loop.start(controls);
        Reference reference(reference_hz, 1e-9, 0);
        run_open(loop, reference, 18 * line_period() + 1e-12);
        run_open(loop, reference, 18 * line_period() + 2e-9);
        Controls changed = controls;
        changed.ratio = 0;
        changed.band  = test_band + 1;
        loop.apply(changed);
        run_open(loop, reference, 20e-9);

        const auto& cycles = loop.cycles();
        check.truth("three counts", cycles.size() >= 3);
        if (cycles.size() >= 3) {
            check.equal("count in progress keeps N", cycles[1].ratio, 18);
            check.equal("next count takes N", cycles[2].ratio, 10);
            check.near("count in progress keeps the band", (cycles[1].time - cycles[0].time) / ps,
                       18 * line_period() / ps, 0.01);
            check.near("next count takes the band", (cycles[2].time - cycles[1].time) / ps,
                       10 * line_period() / 1.095 / ps, 0.01);
        }
    }

    // inj_en is taken only while the window is low
    {
        AnalogLoop loop(line, pump, settings);
        loop.set_vctrl(vmid);
        loop.start(controls);
        Reference reference(reference_hz, 18 * line_period() - 10 * ps, 0);
        while (!loop.window_open())
            loop.step(1e-6);
        Controls enabled = controls;
        enabled.inj_en = true;
        loop.apply(enabled);
        run_open(loop, reference, 10e-9);
        const auto& cycles = loop.cycles();
        check.truth("two counts with the change", cycles.size() >= 2);
        if (cycles.size() >= 2) {
            check.truth("window open at the change runs free", cycles[0].kind == Injection::free);
            check.truth("next window injects", cycles[1].kind != Injection::free);
        }
    }

    // A held counter with injection on leaves the mux on ref, so the ring
    // makes one edge a reference period; with injection off it runs free
    for (bool injected : {true, false}) {
        AnalogLoop loop(line, pump, settings);
        loop.set_vctrl(vmid);
        Controls held = controls;
        held.restart = true;
        held.inj_en  = injected;
        loop.start(held);
        Reference reference(reference_hz, 1e-9, 0);
        run_open(loop, reference, 20e-9);
        double expected = injected ? 1 / reference_hz : line_period();
        check.near(injected ? "held ring follows ref" : "held ring runs free without injection",
                   loop.shortest_period() / ps, expected / ps, 0.01);
        check.truth("no count while held", loop.cycles().empty());
    }

    // Restart holds the counter until a rising reference edge
    for (double release : {5e-9, 6e-9}) {
        AnalogLoop loop(line, pump, settings);
        loop.set_vctrl(vmid);
        Controls held = controls;
        held.restart = true;
        loop.start(held);
        Reference reference(reference_hz, 1e-9, 0);
        run_open(loop, reference, release);
        loop.apply(controls);
        run_open(loop, reference, 40e-9);
        double edge = release == 5e-9 ? 5e-9 : 9e-9;
        std::string name = label("release at", release * 1e9);
        check.truth((name + " counts").c_str(), !loop.cycles().empty());
        if (!loop.cycles().empty())
            check.near(name.c_str(), (loop.cycles().front().time - edge) / ps,
                       18 * line_period() / ps, 0.01);
    }
}

// ---- Lock point of a known table ---------------------------------------------

void test_lock_point(Check& check)
{
    const LineModel line = linear_line();
    LoopParameters settings = parameters(0.69e-12);

    LockPoint point = lock_point(line, flat_pump(38e-6, 42e-6), settings, test_band, 18);
    check.near("lock vctrl", point.vctrl, vmid, 1e-9);
    check.near("lock kline", point.kline, kline, 1e-9);
    check.near("lock icp", point.icp * 1e6, 40, 1e-9);
    check.near("lock gain", point.gain, reference_period * kline * 40e-6 / 0.69e-12, 1e-9);

    // Band 10 is 9.5% faster, so it locks lower
    LockPoint faster = lock_point(line, flat_pump(40e-6, 40e-6), settings, test_band + 1, 18);
    check.near("faster band locks lower", faster.vctrl, vmid - (1.095 - 1) / kline, 1e-9);
    check.fails("no lock point", [&] { lock_point(line, flat_pump(40e-6, 40e-6), settings, 0, 18); },
                "does not reach 4.5 GHz");
}

// ---- Carry of the injection ----------------------------------------------------

LoopParameters with_carry(double cloop, double carry)
{
    LoopParameters result = parameters(cloop);
    result.carry = uniform_carry(carry);
    return result;
}

void test_carry(Check& check)
{
    const LineModel line = linear_line();
    const PumpModel pump = flat_pump(40e-6, 40e-6);
    const double gain = reference_period * kline * 40e-6 / 0.69e-12;

    // A phase step gives e2 = (c - G) e1, so -e2/e1 reads G - c, and the
    // third error follows e3 = (1 + c - G) e2 - c e1.
    for (double carry : {0.05, 0.1}) {
        for (double error : {20 * ps, -20 * ps}) {
            StepSettings settings;
            settings.ratio  = 18;
            settings.band   = test_band;
            settings.error  = error;
            settings.cycles = 4;
            StepResult plain   = step_response(line, pump, parameters(0.69e-12), settings);
            StepResult carried = step_response(line, pump, with_carry(0.69e-12, carry), settings);

            std::string name = label("carry", carry) + " E " + std::to_string(error / ps);
            const auto& e = carried.errors;
            check.near((name + " first error").c_str(), e[0].error / ps, error / ps, 0.05);
            check.near((name + " own gain is G - c").c_str(), own_gain(carried), gain - carry,
                       0.01 * gain);
            check.near((name + " late stays late by c e").c_str(),
                       (e[1].error - plain.errors[1].error) / ps, carry * e[0].error / ps,
                       0.02 * carry * std::fabs(error) / ps);
            check.near((name + " third error").c_str(), e[2].error / ps,
                       ((1 + carry - gain) * e[1].error - carry * e[0].error) / ps,
                       0.02 * std::fabs(e[2].error) / ps);
        }
    }

    // Unpumped, a clipped injection moves the edge by the clip, and the next
    // count keeps c of that move. The third count's edge is inside the
    // window, and only its carry is left after it.
    const double clip  = 3 * line_period() / 16;
    const double carry = 0.1;
    for (double error : {100 * ps, -100 * ps}) {
        double sign = error > 0 ? 1 : -1;
        StepResult result = step_response(line, pump, with_carry(0.69e-12, carry),
                                          unpumped_step(error, 5));
        std::string name = label("clipped carry", error / ps);
        double second = error - sign * clip * (1 - carry);
        double third  = second - sign * clip * (1 - carry);
        check.near((name + " second error").c_str(), result.errors[1].error / ps, second / ps, 0.01);
        check.near((name + " third error").c_str(), result.errors[2].error / ps, third / ps, 0.01);
        check.near((name + " fourth error").c_str(), result.errors[3].error / ps,
                   carry * third / ps, 0.01);
        check.near((name + " fifth error").c_str(), result.errors[4].error / ps,
                   carry * carry * third / ps, 0.01);
    }

    // A free ring is not injected, so nothing is carried
    StepSettings settings = unpumped_step(100 * ps, 3);
    settings.inject = false;
    StepResult free = step_response(line, pump, with_carry(0.69e-12, carry), settings);
    check.near("carry leaves a free ring alone", free.errors[2].error / ps, 100, 0.01);

    check.fails("carry beyond 0.5", [&] {
        LoopParameters wrong = parameters(0.69e-12);
        wrong.carry[3] = 0.6;
        AnalogLoop loop(line, pump, wrong);
    }, "lies outside -0.5 to 0.5");
    check.fails("own gain of one error", [] { own_gain(StepResult{}); }, "needs two errors");
}

// ---- Offsets of the close -------------------------------------------------------

void test_offsets(Check& check)
{
    const LineModel line = linear_line();
    const PumpModel pump = flat_pump(40e-6, 40e-6);
    const double cloop = 0.69e-12;
    Controls controls = closed();
    controls.inj_en  = false;
    controls.pump_en = false;

    // The release step lengthens the first count after the counter's
    // release, and only that count
    for (double step : {20 * ps, -20 * ps}) {
        LoopParameters settings = parameters(cloop);
        settings.release_step = step;
        AnalogLoop loop(line, pump, settings);
        loop.set_vctrl(vmid);
        Controls held = controls;
        held.restart = true;
        loop.start(held);
        Reference reference(reference_hz, 1e-9, 0);
        run_open(loop, reference, 5e-9);
        loop.apply(controls);
        run_open(loop, reference, 20e-9);
        std::string name = label("release step", step / ps);
        const auto& cycles = loop.cycles();
        check.truth((name + " counts").c_str(), cycles.size() >= 2);
        if (cycles.size() >= 2) {
            check.near((name + " first count").c_str(), (cycles[0].time - 5e-9) / ps,
                       (18 * line_period() + step) / ps, 0.01);
            check.near((name + " second count").c_str(), (cycles[1].time - cycles[0].time) / ps,
                       18 * line_period() / ps, 0.01);
        }
    }
    {
        LoopParameters settings = parameters(cloop);
        settings.release_step = 20 * ps;
        StepResult result = step_response(line, pump, settings, unpumped_step(30 * ps, 1));
        check.near("release step leaves a start from lock alone", result.errors[0].error / ps, 30,
                   0.01);
    }

    // The loop settles where the PFD balances, the settled offset after the
    // reference edge
    for (double offset : {3 * ps, -3 * ps, 0.0}) {
        LoopParameters settings = parameters(cloop);
        settings.settled_offset = offset;
        Locked locked(line, pump, settings, 0);
        locked.run(60 * reference_period);
        std::string name = label("settled offset", offset / ps);
        check.truth((name + " errors").c_str(), locked.loop.errors().size() > 50);
        if (!locked.loop.errors().empty())
            check.near(name.c_str(), locked.loop.errors().back().error / ps, offset / ps, 0.02);
    }

    // The preset step as preset falls, from the level that preset left
    for (double step : {2e-3, -2e-3}) {
        LoopParameters settings = parameters(cloop);
        settings.preset_step = step;
        Controls preset = closed();
        preset.pump_en = false;
        preset.preset  = true;
        Locked locked(line, pump, settings, 0, preset);
        locked.loop.set_vctrl(0.3);
        locked.run(30e-9);
        Controls released = preset;
        released.preset = false;
        locked.loop.apply(released);
        std::string name = label("preset step", step * 1e3);
        check.near((name + " jump").c_str(), (locked.loop.vctrl() - vmid) * 1e3, step * 1e3, 1e-6);
        check.truth((name + " recorded").c_str(), locked.loop.preset_release().has_value());
        if (locked.loop.preset_release())
            check.near((name + " level before the step").c_str(),
                       locked.loop.preset_release()->vctrl, vmid, 1e-6);
    }

    // A preset level other than vmid
    {
        Controls preset = closed();
        preset.pump_en = false;
        preset.preset  = true;
        Locked locked(line, pump, parameters(cloop), 0, preset);
        locked.loop.set_preset_level(0.3);
        locked.run(30e-9);
        check.near("preset to its level", locked.loop.vctrl(), 0.3, 1e-6);
        check.fails("preset level above vdd", [&] { locked.loop.set_preset_level(0.8); },
                    "outside 0 V to vdd");
    }
    check.fails("settled offset of half a reference period", [&] {
        LoopParameters wrong = parameters(cloop);
        wrong.settled_offset = 2e-9;
        AnalogLoop loop(line, pump, wrong);
    }, "settled offset");
}

// Known rings: the first is the ratio change of DR-47 at ss, which crosses
// twice before it settles. Errors within the tolerance, on either side, are
// no overshoot.
void test_overshoots(Check& check)
{
    const std::vector<double> ring = {315, 461, 478, 377, 192, -37, -192, -287, -315, -268, -144,
                                      22, 103, 147, 151, 90, 30, 4, -2, 1, 3, -4, 2};
    check.equal("ring through zero twice", overshoots(ring, 5), 2);
    check.equal("monotone fall", overshoots({100, 50, 20, 4, 2, -1, 1}, 5), 0);
    check.equal("one overshoot, settled across zero", overshoots({-100, 30, -4, 2}, 5), 1);
    check.equal("dip within the tolerance", overshoots({100, -3, 50, 2, 1}, 5), 0);
    check.equal("alternating, never settled", overshoots({10, -10, 10, -10}, 5), 3);
    check.equal("no errors", overshoots({}, 5), 0);
    check.equal("tolerance taken, not 0", overshoots({20, -6, 6, -4}, 5), 2);
    check.equal("wider tolerance", overshoots({20, -6, 6, -4}, 7), 0);
}

}  // namespace

void test_loop(Check& check)
{
    test_overshoots(check);
    test_settling(check);
    test_clip(check);
    test_pump(check);
    test_reference_loss(check);
    test_counter(check);
    test_lock_point(check);
    test_carry(check);
    test_offsets(check);
}
