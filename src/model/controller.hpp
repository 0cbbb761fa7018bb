// ==============================================================================
// controller.hpp    Verilated pelmdll_ctrl behind a plain interface
// ==============================================================================

#pragma once

#include "analog.hpp"

#include <memory>

struct Bus {
    int  address = 0;
    bool select  = false;
    bool enable  = false;
    bool write   = false;
    int  data    = 0;
};

struct ControllerOutputs {
    Controls controls;
    int      read_data = 0;
    bool     lock      = false;
    bool     error     = false;
    bool     ref_lost  = false;
};

class Controller {
public:
    Controller();
    ~Controller();
    Controller(const Controller&) = delete;
    Controller& operator=(const Controller&) = delete;

    void set_reference(bool level);
    void set_tc(bool level);
    void set_hit(bool level);
    void set_reset(bool asserted);
    void set_bus(const Bus& bus);

    void              evaluate();
    ControllerOutputs outputs() const;
    long              evaluations() const { return evaluations_; }

private:
    struct Model;
    std::unique_ptr<Model> model_;
    long evaluations_ = 0;
};
