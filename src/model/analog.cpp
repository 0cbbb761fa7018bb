// ==============================================================================
// analog.cpp    Event-driven line, counter, PFD and pump
// ==============================================================================

#include "analog.hpp"

#include <algorithm>
#include <cmath>

namespace {

constexpr double infinity = std::numeric_limits<double>::infinity();

// Integration steps while the pump or the preset moves vctrl
constexpr double longest_substep = 20e-12;  // s
constexpr double largest_move    = 0.5e-3;  // V a step
constexpr double preset_settled  = 1e-3;    // V from vmid

}  // namespace

int ratio_of_code(int code)
{
    return 10 + 2 * code;
}

// Hierholzer's walk over the complete directed graph of the ratio codes
std::vector<std::pair<int, int>> ratio_changes()
{
    std::vector<std::vector<int>> next(ratio_codes);
    for (int from = 0; from < ratio_codes; ++from)
        for (int to = ratio_codes - 1; to >= 0; --to)
            if (to != from)
                next[from].push_back(to);

    std::vector<int> stack{0}, walk;
    while (!stack.empty()) {
        int here = stack.back();
        if (next[here].empty()) {
            walk.push_back(here);
            stack.pop_back();
        } else {
            stack.push_back(next[here].back());
            next[here].pop_back();
        }
    }

    std::vector<std::pair<int, int>> changes;
    for (std::size_t index = walk.size() - 1; index > 0; --index)
        changes.emplace_back(walk[index], walk[index - 1]);
    return changes;
}

AnalogLoop::AnalogLoop(const LineModel& line, const PumpModel& pump,
                       const LoopParameters& parameters)
    : line_(line), pump_(pump), parameters_(parameters),
      preset_level_(parameters.vdd / 2),
      window_opens_(1 + parameters.window_centre - parameters.window_width / 2),
      window_closes_(1 + parameters.window_centre + parameters.window_width / 2)
{
    if (!(parameters.cloop > 0))
        throw MeasureError("cloop " + format_number(parameters.cloop) + " F is not positive");
    if (!(parameters.vdd > 0))
        throw MeasureError("vdd " + format_number(parameters.vdd) + " V is not positive");
    if (!(parameters.reference_hz > 0))
        throw MeasureError("reference " + format_number(parameters.reference_hz)
                           + " Hz is not positive");
    if (parameters.bias_start < 0 || parameters.pfd_reset < 0 || !(parameters.preset_tau > 0))
        throw MeasureError("bias start and PFD reset must not be negative, "
                           "and the preset time constant must be positive");
    if (!(parameters.window_width > 0) || !(parameters.window_width <= 7.0 / 16)
        || !(std::fabs(parameters.window_centre) < parameters.window_width / 2))
        throw MeasureError("window width " + format_number(parameters.window_width)
                           + " T and centre " + format_number(parameters.window_centre)
                           + " T: the width must lie in (0, 7/16] and hold the own edge");
    for (double carry : parameters.carry)
        if (!(std::fabs(carry) <= carry_limit))
            throw MeasureError("carry " + format_number(carry) + " lies outside -"
                               + format_number(carry_limit) + " to " + format_number(carry_limit));
    double period = 1 / parameters.reference_hz;
    if (!(std::fabs(parameters.release_step) < period)
        || !(std::fabs(parameters.settled_offset) < period / 2)
        || !(std::fabs(parameters.preset_step) < parameters.vdd))
        throw MeasureError("release step " + format_number(parameters.release_step)
                           + " s, settled offset " + format_number(parameters.settled_offset)
                           + " s and preset step " + format_number(parameters.preset_step)
                           + " V: each must lie within a reference period, half of one and "
                             "vdd");
}

void AnalogLoop::set_preset_level(double vctrl)
{
    if (!(vctrl >= 0 && vctrl <= parameters_.vdd))
        throw MeasureError("preset level " + format_number(vctrl) + " V lies outside 0 V to vdd");
    preset_level_ = vctrl;
}

// ==============================================================================
// State
// ==============================================================================

// A held counter with the mux on the line leaves the ring free, uncounted.
bool AnalogLoop::running() const
{
    return bias_valid_ && !controls_.pd && (!restart_held_ || !inj_latched_);
}

double AnalogLoop::frequency() const
{
    return running() ? line_.frequency(band_, vctrl_) : 0;
}

// Net current into the loop capacitor
double AnalogLoop::current() const
{
    double total = -parameters_.leakage;
    if (bias_valid_ && !controls_.pd && controls_.pump_en) {
        if (up_)
            total += pump_.up(vctrl_);
        if (down_)
            total -= pump_.down(vctrl_);
    }
    return total;
}

void AnalogLoop::clear_records()
{
    cycles_.clear();
    errors_.clear();
    shortest_period_ = infinity;
    gated_.shortest_period = infinity;
    gated_.closed = gated_.opened = -infinity;
}

// ==============================================================================
// Scheduling
// ==============================================================================

AnalogLoop::Plan AnalogLoop::plan() const
{
    Plan best{infinity, Event::none};
    auto consider = [&](double time, Event event) {
        if (time < best.time)
            best = {time, event};
    };

    double f = frequency();
    if (f > 0) {
        auto at = [&](double target) { return time_ + std::max(0.0, target - phase_) / f; };
        bool nth_period = edge_index_ == count_ - 1 && !window_done_;
        if (nth_period) {
            if (!window_seen_) {
                consider(at(window_opens_), Event::window_open);
            } else {
                if (!own_done_)
                    consider(at(1), Event::own_edge);
                consider(at(window_closes_), Event::window_close);
            }
        } else {
            if (window_open_) {
                if (!own_done_ && offset_ < 1)
                    consider(at(1 - offset_), Event::own_edge);
                consider(at(window_closes_ - offset_), Event::window_close);
            }
            consider(at(1), Event::ring);
        }
    }
    consider(up_due_, Event::pfd_up);
    consider(down_due_, Event::pfd_down);
    consider(reset_time_, Event::pfd_reset);
    consider(bias_time_, Event::bias);

    // Leakage alone moves vctrl too slowly to need steps.
    double pumped = current() + parameters_.leakage;
    double substep = infinity;
    if (pumped != 0)
        substep = std::min(longest_substep, largest_move * parameters_.cloop / std::fabs(pumped));
    if (controls_.preset && std::fabs(vctrl_ - preset_level_) > preset_settled)
        substep = std::min(substep, parameters_.preset_tau / 10);
    consider(time_ + substep, Event::substep);
    return best;
}

bool AnalogLoop::step(double limit)
{
    Plan next = plan();
    if (next.time > limit) {
        integrate(limit);
        return false;
    }
    integrate(next.time);
    process(next.event);
    return true;
}

void AnalogLoop::integrate(double until)
{
    double interval = until - time_;
    if (!(interval > 0))
        return;

    double f_start = frequency();
    double vctrl = vctrl_ + current() * interval / parameters_.cloop;
    if (controls_.preset)
        vctrl = preset_level_ + (vctrl - preset_level_) * std::exp(-interval / parameters_.preset_tau);
    vctrl = std::clamp(vctrl, 0.0, parameters_.vdd);

    if (running())
        phase_ += interval * (f_start + line_.frequency(band_, vctrl)) / 2;
    vctrl_ = vctrl;
    time_  = until;
}

void AnalogLoop::process(Event event)
{
    ++events_;
    switch (event) {
    case Event::ring:
        phase_ = 1;
        output_edge();
        phase_ = 0;
        break;
    case Event::window_open:
        phase_ = window_opens_;
        window_seen_  = true;
        window_open_  = true;
        window_gates_ = inj_latched_;
        if (window_gates_ && reference_high_)
            nth_edge(Injection::early);
        break;
    case Event::own_edge:
        phase_ = window_done_ ? 1 - offset_ : 1;
        own_edge();
        break;
    case Event::window_close:
        phase_ = window_done_ ? window_closes_ - offset_ : window_closes_;
        close_window();
        break;
    case Event::pfd_up:
        up_due_ = infinity;
        pfd_set(true);
        break;
    case Event::pfd_down:
        down_due_ = infinity;
        pfd_set(false);
        break;
    case Event::pfd_reset:
        up_ = down_ = false;
        reset_time_ = infinity;
        break;
    case Event::bias:
        bias_valid_ = true;
        bias_time_  = infinity;
        break;
    case Event::substep:
    case Event::none:
        break;
    }
}

// ==============================================================================
// Ring, window and counter
// ==============================================================================

void AnalogLoop::output_edge()
{
    shortest_period_ = std::min(shortest_period_, time_ - last_output_);
    last_output_ = time_;
    gate_edge();
    if (restart_held_)
        return;

    ++edge_index_;
    if (edge_index_ >= count_) {
        load();
        tc_ = true;
    } else if (edge_index_ == count_ / 2) {
        tc_ = false;
    }
}

void AnalogLoop::load()
{
    edge_index_ = 0;
    count_ = ratio_of_code(controls_.ratio);
    band_  = controls_.band;
}

// The ring restarts from the Nth output edge, while the window and the own
// edge stay on the old phase, which runs offset_ ahead of the new one.
//
// An injection keeps the share c of its move into the next count, so the ring
// restarts c times the move behind. The move is the error for an edge inside
// the window and the reach of the clip outside it, because the carried charge
// follows the jump that the mux makes.
void AnalogLoop::nth_edge(Injection kind)
{
    int ratio = count_;
    double f_old = frequency();
    double move = f_old > 0 ? (1 - phase_) / f_old : 0;
    offset_ = phase_;
    window_done_ = true;
    ended_ratio_ = ratio;
    output_edge();
    phase_ = 0;

    double carry = parameters_.carry[band_];
    double f = frequency();
    if (kind != Injection::free && carry != 0 && f > 0) {
        phase_ = -carry * move * f;
        offset_ -= phase_;
    }
    cycles_.push_back({time_, ratio, kind});
}

void AnalogLoop::own_edge()
{
    own_done_ = true;
    pending_own_.emplace_back(time_, window_done_ ? ended_ratio_ : count_);
    pfd_input(false);
    if (!window_gates_ && !window_done_)
        nth_edge(Injection::free);
}

void AnalogLoop::close_window()
{
    window_open_ = false;
    if (window_gates_ && !window_done_)
        nth_edge(Injection::late);
    window_seen_ = window_done_ = own_done_ = false;
    offset_ = 0;
    inj_latched_ = controls_.inj_en;
}

void AnalogLoop::release()
{
    restart_held_    = false;
    release_pending_ = false;
    phase_ = 0;
    load();
    window_seen_ = window_open_ = window_done_ = own_done_ = false;
    offset_ = 0;
    inj_latched_ = controls_.inj_en;
}

// The transistors' first count after the release runs longer than the table
// gives, by the release step.
void AnalogLoop::release_counter()
{
    release();
    double f = frequency();
    if (parameters_.release_step != 0 && f > 0)
        phase_ = -parameters_.release_step * f;
}

void AnalogLoop::start(const Controls& controls)
{
    controls_   = controls;
    bias_valid_ = !controls.pd;
    bias_time_  = infinity;
    tc_ = false;
    release();
    restart_held_ = controls.restart;
}

// ==============================================================================
// Gated tile clock
// ==============================================================================

void AnalogLoop::gate_edge()
{
    if (gated_.open != controls_.clk_en) {
        gated_.open = controls_.clk_en;
        (gated_.open ? gated_.opened : gated_.closed) = time_;
    }
    if (!gated_.open)
        return;
    gated_.shortest_period = std::min(gated_.shortest_period, time_ - gated_.last_edge);
    gated_.last_edge = time_;
}

// ==============================================================================
// Reference, sampler and PFD
// ==============================================================================

// The PFD balances with the own edge the settled offset after the reference
// edge, so the later of its inputs is taken that offset late.
void AnalogLoop::pfd_input(bool up)
{
    double delay = up ? parameters_.settled_offset : -parameters_.settled_offset;
    if (delay > 0 && controls_.pump_en)
        (up ? up_due_ : down_due_) = time_ + delay;
    else
        pfd_set(up);
}

void AnalogLoop::pfd_set(bool up)
{
    if (!controls_.pump_en || reset_time_ < infinity)
        return;
    (up ? up_ : down_) = true;
    if (up_ && down_)
        reset_time_ = time_ + parameters_.pfd_reset;
}

void AnalogLoop::reference_edge(bool rising)
{
    ++events_;
    reference_high_ = rising;
    if (!rising)
        return;

    for (const auto& [own, ratio] : pending_own_) {
        bool earlier = std::isfinite(last_rise_) && own - last_rise_ <= time_ - own;
        double reference = earlier ? last_rise_ : time_;
        errors_.push_back({reference, own, own - reference, ratio});
    }
    pending_own_.clear();
    last_rise_ = time_;

    hit_ = window_open_;
    pfd_input(true);

    // A held counter with injection on leaves the mux on ref, so the ring
    // follows it.
    if (restart_held_) {
        if (inj_latched_) {
            if (bias_valid_ && !controls_.pd) {
                shortest_period_ = std::min(shortest_period_, time_ - last_output_);
                last_output_ = time_;
                gate_edge();
            }
            phase_ = 0;
        }
        if (release_pending_)
            release_counter();
        return;
    }
    if (window_open_ && window_gates_ && !window_done_)
        nth_edge(Injection::injected);
}

void AnalogLoop::apply(const Controls& controls)
{
    Controls old = controls_;
    controls_ = controls;

    if (controls.pd != old.pd) {
        bias_valid_ = false;
        bias_time_  = infinity;
        if (!controls.pd && parameters_.bias_start > 0)
            bias_time_ = time_ + parameters_.bias_start;
        else if (!controls.pd)
            bias_valid_ = true;
    }
    if (!controls.pump_en) {
        up_ = down_ = false;
        reset_time_ = up_due_ = down_due_ = infinity;
    }
    if (old.preset && !controls.preset) {
        preset_release_ = PresetRelease{time_, vctrl_};
        vctrl_ = std::clamp(vctrl_ + parameters_.preset_step, 0.0, parameters_.vdd);
    }
    if (!window_open_)
        inj_latched_ = controls.inj_en;

    if (controls.restart && !old.restart) {
        restart_held_    = true;
        release_pending_ = false;
        tc_ = false;
        window_seen_ = window_open_ = window_done_ = own_done_ = false;
        offset_ = 0;
        edge_index_ = 0;
        phase_ = 0;
        inj_latched_ = controls.inj_en;
    }
    if (restart_held_ && controls.restart) {
        count_ = ratio_of_code(controls.ratio);
        band_  = controls.band;
    }

    // The counter is released on a rising reference edge: the one just taken
    // when restart falls with it, otherwise the next one.
    if (!controls.restart && old.restart) {
        if (reference_high_ && time_ == last_rise_)
            release_counter();
        else
            release_pending_ = true;
    }
}
