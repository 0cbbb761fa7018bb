// ==============================================================================
// reference.hpp    Reference clock with outages
// ==============================================================================

#pragma once

#include "analog.hpp"

#include <utility>
#include <vector>

// Square wave with rising edges at first_rise + k T. Edges inside an outage
// are dropped, so the level stays where the last edge left it.
class Reference {
public:
    Reference(double frequency, double first_rise, double start);

    void   add_outage(double from, double to);
    double next_time() const { return next_time_; }
    bool   next_rising() const { return index_ % 2 == 0; }
    bool   level_before_start() const { return start_high_; }
    void   pop();
    double period() const { return period_; }

private:
    double edge_time(long index) const { return first_rise_ + index * period_ / 2; }
    bool   dropped(double time) const;
    void   settle();

    double period_;
    double first_rise_;
    long   index_;
    double next_time_ = 0;
    bool   start_high_ = false;
    std::vector<std::pair<double, double>> outages_;
};

// Runs the loop against the reference, with its controls left alone, up to
// the given time.
void run_open(AnalogLoop& loop, Reference& reference, double until);
