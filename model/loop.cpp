#include "loop.hpp"

#include "Vvesband_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <stdexcept>

namespace vesband {

namespace {

const int reset_cycles = 2;
const int apb_timeout = 16;

}

ClosedLoop::ClosedLoop(const Fit& fit, double input_duty)
    : plant_(fit, input_duty), ctrl_(std::make_unique<Vvesband_ctrl>()), period_(1.0 / fit.reference_hz)
{
    auto& logic = *ctrl_;
    logic.clk = 0;
    logic.rst_n = 0;
    logic.psel = 0;
    logic.penable = 0;
    logic.pwrite = 0;
    logic.paddr = 0;
    logic.pwdata = 0;
    logic.faster = 0;
    logic.wide = 0;
    logic.duty_high = 0;
    logic.eval();
    plant_.apply(outputs());

    cycles(reset_cycles);
    logic.rst_n = 1;
    logic.eval();
    release_time_ = plant_.time();
}

ClosedLoop::~ClosedLoop()
{
    ctrl_->final();
}

Vvesband_ctrl& ClosedLoop::ctrl()
{
    return *ctrl_;
}

Controls ClosedLoop::outputs() const
{
    const auto& logic = *ctrl_;
    Controls next;
    next.bias_enable = logic.bias_enable;
    next.hold = logic.hold;
    next.pfd_enable = logic.pfd_enable;
    next.gear = logic.gear;
    next.band = logic.band & 31;
    next.icp_code = logic.icp_code & 31;
    // the divider's range is 8 to 31, and a ratio below it only appears while the logic is in reset
    next.ratio = std::max(8, logic.n & 31);
    next.restart = logic.restart;
    next.preset = logic.preset & 7;
    next.swap = logic.swap;
    next.run = logic.run;
    next.cmp_reset = logic.cmp_reset;
    next.strobe = logic.strobe;
    next.dcc_enable = logic.dcc_enable;
    next.duty_code = logic.duty_code & 127;
    return next;
}

// falling edge half a period before the rising edge; the logic samples the analog flags at the rising
// edge, and its new outputs act on the plant from that edge
void ClosedLoop::cycle()
{
    double edge = (edges_ + 1) * period_;
    auto& logic = *ctrl_;

    plant_.advance(edge - period_ / 2);
    logic.clk = 0;
    logic.eval();

    plant_.advance(edge);
    plant_.reference_edge();
    logic.faster = plant_.faster();
    logic.wide = plant_.wide();
    logic.duty_high = plant_.duty_high();
    logic.clk = 1;
    logic.eval();
    plant_.apply(outputs());
    edges_++;
}

void ClosedLoop::cycles(int count)
{
    for (int k = 0; k < count; k++)
        cycle();
}

double ClosedLoop::time() const
{
    return plant_.time();
}

double ClosedLoop::vctrl() const
{
    return plant_.vctrl();
}

double ClosedLoop::phase_error() const
{
    return plant_.phase_error();
}

double ClosedLoop::spine_duty() const
{
    return plant_.spine_duty();
}

void ClosedLoop::disturb_phase(double seconds)
{
    plant_.disturb_phase(seconds);
}

void ClosedLoop::set_input_duty(double duty)
{
    plant_.set_input_duty(duty);
}

// APB setup phase for one cycle, then the access phase until pready; returns pslverr
bool ClosedLoop::apb_write(uint32_t address, uint32_t data)
{
    auto& logic = *ctrl_;
    logic.psel = 1;
    logic.penable = 0;
    logic.pwrite = 1;
    logic.paddr = address & 31;
    logic.pwdata = data;
    cycle();

    logic.penable = 1;
    bool error = false;
    bool done = false;
    for (int k = 0; k < apb_timeout && !done; k++) {
        logic.eval();
        if (logic.pready) {
            error = logic.pslverr;
            done = true;
        }
        cycle();
    }
    logic.psel = 0;
    logic.penable = 0;
    logic.pwrite = 0;
    logic.eval();
    if (!done)
        throw std::runtime_error("apb write: no pready within 16 cycles");
    return error;
}

uint32_t ClosedLoop::apb_read(uint32_t address)
{
    auto& logic = *ctrl_;
    logic.psel = 1;
    logic.penable = 0;
    logic.pwrite = 0;
    logic.paddr = address & 31;
    cycle();

    logic.penable = 1;
    uint32_t data = 0;
    bool done = false;
    for (int k = 0; k < apb_timeout && !done; k++) {
        logic.eval();
        if (logic.pready) {
            data = logic.prdata;
            done = true;
        }
        cycle();
    }
    logic.psel = 0;
    logic.penable = 0;
    logic.eval();
    if (!done)
        throw std::runtime_error("apb read: no pready within 16 cycles");
    return data;
}

}
