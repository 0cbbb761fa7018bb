// ==============================================================================
// analog.hpp    Event-driven line, counter, PFD and pump
// ==============================================================================

#pragma once

#include "tables.hpp"

#include <limits>
#include <optional>
#include <utility>
#include <vector>

struct LoopParameters {
    double vdd          = 0;
    double cloop        = 0;       // F
    double bias_start   = 0;       // s, pd low to valid currents
    double leakage      = 0;       // A, positive discharges vctrl
    double reference_hz = 250e6;
    double pfd_reset    = 35e-12;  // s, overlap of up and down
    double preset_tau   = 1e-9;    // s, preset switch against the loop capacitor
    double window_width  = 0.375;  // of the output period
    double window_centre = 0;      // of the output period, after the own Nth edge

    // Injection and close as the transistors make them
    CarryTable carry{};            // share of an injection's move kept, per band
    double release_step   = 0;     // s, first count after the counter's release, longer
    double settled_offset = 0;     // s, own edge after ref where the PFD balances
    double preset_step    = 0;     // V, vctrl step as preset falls
};

// Controller outputs as the analog top takes them
struct Controls {
    int  ratio   = 0;  // code r, N = 10 + 2 r
    int  band    = 0;
    bool inj_en  = false;
    bool restart = false;
    bool pump_en = false;
    bool preset  = false;
    bool pd      = true;
    bool clk_en  = false;
};

constexpr int ratio_codes = 5;

int ratio_of_code(int code);

// The 20 ordered changes between the five ratios as one chain from code 0,
// so that each change starts from the lock of the one before
std::vector<std::pair<int, int>> ratio_changes();

enum class Injection { injected, early, late, free };

// Tile clock behind the buffer's glitch-free gate. The gate takes clk_en at
// output edges only, as a gate that switches in the clock's low phase would.
struct GatedClock {
    bool   open            = false;
    double last_edge       = -std::numeric_limits<double>::infinity();  // s, last clk_out edge
    double shortest_period = std::numeric_limits<double>::infinity();   // s, since the records were cleared
    double closed          = -std::numeric_limits<double>::infinity();  // s, first edge held back
    double opened          = -std::numeric_limits<double>::infinity();  // s, first edge passed again
};

// One count of the counter, ended by its Nth output edge
struct Cycle {
    double    time;   // s, the Nth output edge
    int       ratio;  // N of the count
    Injection kind;
};

// Own Nth edge against the nearest rising reference edge
struct PhaseError {
    double reference;  // s
    double own;        // s
    double error;      // s, own - reference, positive when the line is late
    int    ratio;      // N of the count that the own edge ends
};

// vctrl as preset last fell, before the preset step
struct PresetRelease {
    double time;   // s
    double vctrl;  // V
};

class AnalogLoop {
public:
    AnalogLoop(const LineModel& line, const PumpModel& pump, const LoopParameters& parameters);

    // ---- Stimulus --------------------------------------------------------------
    // step() runs internal events up to limit and returns true after each one,
    // so the caller can look at tc before going on.
    bool step(double limit);
    void reference_edge(bool rising);
    void apply(const Controls& controls);

    // Starts the ring at the present time as if an injected edge had just
    // loaded the counter, with every control taken from controls.
    void start(const Controls& controls);
    void set_vctrl(double vctrl) { vctrl_ = vctrl; }
    void set_preset_level(double vctrl);
    void set_reference_level(bool high) { reference_high_ = high; }
    void set_time(double time) { time_ = time; }

    // ---- Outputs ---------------------------------------------------------------
    double time() const { return time_; }
    bool   tc() const { return tc_; }
    bool   hit() const { return hit_; }
    bool   window_open() const { return window_open_; }
    double vctrl() const { return vctrl_; }
    bool   running() const;
    int    band() const { return band_; }
    int    ratio() const { return count_; }
    long   events() const { return events_; }

    const std::optional<PresetRelease>& preset_release() const { return preset_release_; }

    const std::vector<Cycle>&      cycles() const { return cycles_; }
    const std::vector<PhaseError>& errors() const { return errors_; }
    double shortest_period() const { return shortest_period_; }
    const GatedClock& gated_clock() const { return gated_; }
    void   clear_records();

private:
    enum class Event {
        none, ring, window_open, own_edge, window_close, pfd_up, pfd_down, pfd_reset, bias, substep
    };

    struct Plan {
        double time;
        Event  event;
    };

    Plan   plan() const;
    double frequency() const;
    double current() const;
    void   integrate(double until);
    void   process(Event event);

    void output_edge();
    void nth_edge(Injection kind);
    void load();
    void own_edge();
    void close_window();
    void release();
    void release_counter();
    void pfd_input(bool up);
    void pfd_set(bool up);
    void gate_edge();

    const LineModel& line_;
    const PumpModel& pump_;
    LoopParameters   parameters_;
    Controls         controls_;

    double time_  = 0;
    double vctrl_ = 0;
    double preset_level_;

    // Bias
    bool   bias_valid_ = false;
    double bias_time_  = std::numeric_limits<double>::infinity();

    // Ring and counter
    double window_opens_;   // ring phase, 1 at the own Nth edge
    double window_closes_;
    bool   restart_held_    = false;
    bool   release_pending_ = false;
    double phase_      = 0;  // of the present output period
    int    edge_index_ = 0;  // output edges since the load
    int    count_      = 10;
    int    band_       = 0;
    bool   tc_         = false;

    // Window of the Nth period, timed on the ring's old phase
    bool   window_seen_  = false;
    bool   window_open_  = false;
    bool   window_gates_ = false;
    bool   window_done_  = false;  // Nth output edge made
    bool   own_done_     = false;
    double offset_       = 0;      // old phase at the Nth output edge
    bool   inj_latched_  = false;
    int    ended_ratio_  = 10;     // N of the count that the last Nth edge ended

    // Reference, sampler and PFD
    bool   reference_high_ = false;
    double last_rise_      = -std::numeric_limits<double>::infinity();
    bool   hit_            = false;
    bool   up_             = false;
    bool   down_           = false;
    double reset_time_     = std::numeric_limits<double>::infinity();
    double up_due_         = std::numeric_limits<double>::infinity();
    double down_due_       = std::numeric_limits<double>::infinity();

    // Records
    std::vector<Cycle>      cycles_;
    std::vector<PhaseError> errors_;
    std::vector<std::pair<double, int>> pending_own_;  // own edge and its count's N
    std::optional<PresetRelease>        preset_release_;
    double last_output_    = -std::numeric_limits<double>::infinity();
    double shortest_period_ = std::numeric_limits<double>::infinity();
    GatedClock gated_;
    long   events_ = 0;
};
