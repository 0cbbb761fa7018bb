// ==============================================================================
// controller.cpp    Verilated pelmdll_ctrl behind a plain interface
// ==============================================================================

#include "controller.hpp"

#include "Vpelmdll_ctrl.h"
#include "verilated.h"

struct Controller::Model {
    VerilatedContext context;
    Vpelmdll_ctrl    top{&context};
};

Controller::Controller() : model_(std::make_unique<Model>())
{
    // rst_n starts high, so that asserting it makes the edge that the
    // asynchronous resets wait for.
    Vpelmdll_ctrl& top = model_->top;
    top.ref     = 0;
    top.rst_n   = 1;
    top.tc      = 0;
    top.hit     = 0;
    top.paddr   = 0;
    top.psel    = 0;
    top.penable = 0;
    top.pwrite  = 0;
    top.pwdata  = 0;
    evaluate();

    // Verilator starts every flop at 0, so the reset synchroniser's output is
    // already low and asserting rst_n would make no edge for the flops behind
    // it. Two reference cycles with rst_n high raise it first.
    for (int cycle = 0; cycle < 2; ++cycle) {
        top.ref = 1;
        evaluate();
        top.ref = 0;
        evaluate();
    }
}

Controller::~Controller()
{
    model_->top.final();
}

void Controller::set_reference(bool level)
{
    model_->top.ref = level;
}

void Controller::set_tc(bool level)
{
    model_->top.tc = level;
}

void Controller::set_hit(bool level)
{
    model_->top.hit = level;
}

void Controller::set_reset(bool asserted)
{
    model_->top.rst_n = !asserted;
}

void Controller::set_bus(const Bus& bus)
{
    Vpelmdll_ctrl& top = model_->top;
    top.paddr   = bus.address & 0xf;
    top.psel    = bus.select;
    top.penable = bus.enable;
    top.pwrite  = bus.write;
    top.pwdata  = bus.data & 0xff;
}

void Controller::evaluate()
{
    model_->top.eval();
    ++evaluations_;
}

ControllerOutputs Controller::outputs() const
{
    const Vpelmdll_ctrl& top = model_->top;
    ControllerOutputs result;
    result.controls.ratio   = top.ratio;
    result.controls.band    = top.band;
    result.controls.inj_en  = top.inj_en;
    result.controls.restart = top.restart;
    result.controls.pump_en = top.pump_en;
    result.controls.preset  = top.preset;
    result.controls.pd      = top.pd;
    result.controls.clk_en  = top.clk_en;
    result.read_data = top.prdata;
    result.lock      = top.lock;
    result.error     = top.error;
    result.ref_lost  = top.ref_lost;
    return result;
}
