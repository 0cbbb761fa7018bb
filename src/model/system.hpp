// ==============================================================================
// system.hpp    Analog loop and Verilated controller together
// ==============================================================================

#pragma once

#include "controller.hpp"
#include "reference.hpp"

#include <functional>
#include <optional>
#include <vector>

// ---- Registers ---------------------------------------------------------------

namespace registers {

constexpr int control = 0x0;
constexpr int ratio   = 0x1;
constexpr int band0   = 0x2;
constexpr int status  = 0x7;
constexpr int count   = 0x8;

// CTRL
constexpr int enable    = 0x01;
constexpr int calibrate = 0x02;
constexpr int clear     = 0x04;

// BAND0 to BAND4
constexpr int band_valid = 0x80;
constexpr int band_code  = 0x0f;

// STATUS
constexpr int locked        = 0x01;
constexpr int busy          = 0x02;
constexpr int search_error  = 0x04;
constexpr int reference_lost = 0x08;
constexpr int lock_lost     = 0x10;
constexpr int ratio_refused = 0x20;
constexpr int timeout       = 0x40;

}  // namespace registers

struct OutputChange {
    double            time;
    ControllerOutputs outputs;
};

class System {
public:
    System(const LineModel& line, const PumpModel& pump, const LoopParameters& parameters);

    double time() const { return loop_.time(); }
    double reference_period() const { return reference_.period(); }

    void run_until(double until);
    // Runs until condition holds after a rising reference edge, or until the
    // limit, and says which came first.
    bool run_until(const std::function<bool()>& condition, double limit);

    // Holds rst_n low for the given reference periods and returns the time of
    // its release
    double reset(int periods);

    // Bus transfers of two reference periods, launched on falling edges.
    // write returns the rising edge that completes it.
    double write(int address, int data);
    int    read(int address);

    void   add_outage(double from, double to) { reference_.add_outage(from, to); }
    double next_reference_edge() const { return reference_.next_time(); }
    bool   next_reference_rising() const { return reference_.next_rising(); }

    AnalogLoop&                      loop() { return loop_; }
    const AnalogLoop&                loop() const { return loop_; }
    const ControllerOutputs&         outputs() const { return outputs_; }
    const std::vector<OutputChange>& changes() const { return changes_; }
    void clear_records();
    long events() const { return loop_.events() + controller_.evaluations(); }

private:
    enum class BusPhase { idle, setup, access, done };

    struct Transfer {
        int  address;
        bool write;
        int  data;
    };

    void analog_event();
    void require_full_band(const Controls& controls) const;
    void reference_edge(bool rising);
    void evaluate();
    void transfer(const Transfer& transfer);

    const LineModel&  line_;
    AnalogLoop        loop_;
    Reference         reference_;
    Controller        controller_;
    ControllerOutputs outputs_;
    bool              tc_  = false;
    bool              hit_ = false;

    Bus                     bus_;
    BusPhase                phase_ = BusPhase::idle;
    std::optional<Transfer> pending_;
    bool                    completed_     = false;
    double                  completed_at_  = 0;
    int                     read_data_     = 0;

    std::vector<OutputChange> changes_;
};

// ---- Settling after an event ---------------------------------------------------

constexpr double lock_tolerance = 5e-12;  // s
constexpr int    settled_errors = 8;

struct Relock {
    std::optional<double> lock_flag;  // s after the start, the last rise of lock
    std::optional<double> settled;    // s after the start, |error| within 5 ps from there on
    std::string           note;

    std::optional<double> time() const;
};

// Reads the records from start to now. Lock must be flagged at the end.
Relock measure_relock(const System& system, double start);
