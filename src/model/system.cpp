// ==============================================================================
// system.cpp    Analog loop and Verilated controller together
// ==============================================================================

#include "system.hpp"

#include <algorithm>
#include <cmath>

namespace {

constexpr double first_rise     = 2e-9;  // s
constexpr int    bus_guard      = 8;     // reference periods a transfer may take

}  // namespace

System::System(const LineModel& line, const PumpModel& pump, const LoopParameters& parameters)
    : line_(line), loop_(line, pump, parameters), reference_(parameters.reference_hz, first_rise, 0)
{
    loop_.set_reference_level(reference_.level_before_start());
    controller_.set_reset(true);
    evaluate();
}

// ==============================================================================
// Events
// ==============================================================================

void System::evaluate()
{
    controller_.evaluate();
    ControllerOutputs now = controller_.outputs();

    const Controls& a = now.controls;
    const Controls& b = outputs_.controls;
    bool controls_changed = changes_.empty() || a.ratio != b.ratio || a.band != b.band
                         || a.inj_en != b.inj_en || a.restart != b.restart
                         || a.pump_en != b.pump_en || a.preset != b.preset || a.pd != b.pd
                         || a.clk_en != b.clk_en;
    bool status_changed = now.lock != outputs_.lock || now.error != outputs_.error
                       || now.ref_lost != outputs_.ref_lost;
    outputs_ = now;
    if (controls_changed && !now.controls.pd && !now.controls.preset)
        require_full_band(now.controls);
    if (controls_changed)
        loop_.apply(now.controls);
    if (controls_changed || status_changed)
        changes_.push_back({loop_.time(), now});
}

// With preset low the pump moves vctrl, so the band on the outputs and the
// one the ring runs in need their rows from 0 V to vdd. A band that holds the
// search level alone would otherwise be read as a constant period.
void System::require_full_band(const Controls& controls) const
{
    for (int band : {controls.band, loop_.band()}) {
        if (line_.full(band))
            continue;
        std::string level = line_.levels(band).empty()
                          ? std::string("no row")
                          : "vctrl " + format_number(line_.levels(band).front()) + " V alone";
        throw MeasureError("the loop closes at N = " + std::to_string(ratio_of_code(controls.ratio))
                           + " in band " + std::to_string(band) + ", for which the line table holds "
                           + level + ", the band search's level; its rows from 0 V to vdd are needed");
    }
}

void System::analog_event()
{
    if (loop_.tc() != tc_) {
        tc_ = loop_.tc();
        controller_.set_tc(tc_);
        evaluate();
    }
}

// The analog top takes each reference edge with the controls it has, and the
// controller's flops answer after it. hit and tc from the same edge reach the
// controller after its clock edge, as they would through clock-to-output delay.
void System::reference_edge(bool rising)
{
    loop_.reference_edge(rising);

    if (rising && phase_ == BusPhase::access)
        read_data_ = outputs_.read_data;
    if (!rising) {
        if (phase_ == BusPhase::done) {
            bus_   = Bus();
            phase_ = BusPhase::idle;
        }
        if (phase_ == BusPhase::setup) {
            bus_.enable = true;
            phase_ = BusPhase::access;
        } else if (phase_ == BusPhase::idle && pending_) {
            bus_ = Bus{pending_->address, true, false, pending_->write, pending_->data};
            pending_.reset();
            phase_ = BusPhase::setup;
        }
        controller_.set_bus(bus_);
    }

    controller_.set_reference(rising);
    evaluate();
    if (rising && phase_ == BusPhase::access) {
        phase_ = BusPhase::done;
        completed_    = true;
        completed_at_ = loop_.time();
    }

    if (loop_.hit() != hit_) {
        hit_ = loop_.hit();
        controller_.set_hit(hit_);
        evaluate();
    }
    analog_event();
}

void System::run_until(double until)
{
    run_until([] { return false; }, until);
}

bool System::run_until(const std::function<bool()>& condition, double limit)
{
    while (true) {
        double edge = reference_.next_time();
        double stop = std::min(edge, limit);
        while (loop_.step(stop))
            analog_event();
        if (edge > limit)
            return false;
        bool rising = reference_.next_rising();
        reference_edge(rising);
        reference_.pop();
        if (rising && condition())
            return true;
    }
}

double System::reset(int periods)
{
    controller_.set_reset(true);
    evaluate();
    run_until(time() + periods * reference_period());
    controller_.set_reset(false);
    evaluate();
    return time();
}

void System::clear_records()
{
    loop_.clear_records();
    changes_.clear();
    changes_.push_back({time(), outputs_});
}

// ==============================================================================
// Bus
// ==============================================================================

void System::transfer(const Transfer& transfer)
{
    pending_   = transfer;
    completed_ = false;
    double limit = time() + bus_guard * reference_period();
    if (!run_until([this] { return completed_; }, limit))
        throw MeasureError("bus transfer to address " + std::to_string(transfer.address)
                           + " did not complete in " + std::to_string(bus_guard)
                           + " reference periods");
}

double System::write(int address, int data)
{
    transfer({address, true, data});
    return completed_at_;
}

int System::read(int address)
{
    transfer({address, false, 0});
    return read_data_;
}

// ==============================================================================
// Settling
// ==============================================================================

std::optional<double> Relock::time() const
{
    if (!lock_flag || !settled)
        return std::nullopt;
    return std::max(*lock_flag, *settled);
}

Relock measure_relock(const System& system, double start)
{
    Relock result;

    // A lock that holds from the start counts from the start
    std::optional<double> rise;
    bool lock = false;
    for (const OutputChange& change : system.changes()) {
        if (change.time <= start) {
            lock = change.outputs.lock;
            if (lock)
                rise = start;
            continue;
        }
        if (change.outputs.lock && !lock)
            rise = change.time;
        lock = change.outputs.lock;
    }
    if (system.outputs().lock && rise)
        result.lock_flag = *rise - start;
    else
        result.note = "lock is not flagged at the end";

    std::vector<PhaseError> errors;
    for (const PhaseError& error : system.loop().errors())
        if (error.reference > start)
            errors.push_back(error);
    std::size_t first = errors.size();
    while (first > 0 && std::fabs(errors[first - 1].error) <= lock_tolerance)
        --first;
    if (errors.size() - first >= static_cast<std::size_t>(settled_errors))
        result.settled = errors[first].reference - start;
    else if (result.note.empty())
        result.note = "only the last " + std::to_string(errors.size() - first)
                    + " phase errors lie within 5 ps";
    return result;
}
