// ==============================================================================
// reference.cpp    Reference clock with outages
// ==============================================================================

#include "reference.hpp"

#include <cmath>

Reference::Reference(double frequency, double first_rise, double start)
    : period_(1 / frequency), first_rise_(first_rise)
{
    if (!(frequency > 0))
        throw MeasureError("reference " + format_number(frequency) + " Hz is not positive");
    index_ = static_cast<long>(std::ceil((start - first_rise) / (period_ / 2)));
    if (edge_time(index_) < start)
        ++index_;
    start_high_ = (index_ - 1) % 2 == 0;
    settle();
}

void Reference::add_outage(double from, double to)
{
    outages_.emplace_back(from, to);
    settle();
}

bool Reference::dropped(double time) const
{
    for (const auto& outage : outages_)
        if (time >= outage.first && time < outage.second)
            return true;
    return false;
}

void Reference::settle()
{
    while (dropped(edge_time(index_)))
        ++index_;
    next_time_ = edge_time(index_);
}

void Reference::pop()
{
    ++index_;
    settle();
}

void run_open(AnalogLoop& loop, Reference& reference, double until)
{
    while (true) {
        double edge = reference.next_time();
        double limit = std::min(edge, until);
        while (loop.step(limit)) {
        }
        if (edge > until)
            return;
        loop.reference_edge(reference.next_rising());
        reference.pop();
    }
}
