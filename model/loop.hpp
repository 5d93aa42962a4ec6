#pragma once

#include "fit.hpp"
#include "plant.hpp"

#include <cstdint>
#include <memory>
#include <string>

class Vvesband_ctrl;

namespace vesband {

// The Verilated control logic on the reference clock around the plant. Each cycle() runs the plant to
// the next reference rising edge, feeds faster, wide and duty_high to the logic, clocks it and applies
// its outputs from that edge on. Reset is held for the first two reference cycles and released at 8 ns.
class ClosedLoop {
public:
    ClosedLoop(const Fit& fit, double input_duty = 0.5);
    ~ClosedLoop();
    ClosedLoop(const ClosedLoop&) = delete;
    ClosedLoop& operator=(const ClosedLoop&) = delete;

    Vvesband_ctrl& ctrl();
    void cycle();
    void cycles(int count);

    double time() const;
    double vctrl() const;
    double phase_error() const;
    double spine_duty() const;
    double release_time() const { return release_time_; }

    void disturb_phase(double seconds);
    bool apb_write(uint32_t address, uint32_t data);
    uint32_t apb_read(uint32_t address);
    void set_input_duty(double duty);

    Plant& plant() { return plant_; }
    const Plant& plant() const { return plant_; }

private:
    Controls outputs() const;

    Plant plant_;
    std::unique_ptr<Vvesband_ctrl> ctrl_;
    double period_;
    long edges_ = 0;
    double release_time_ = 0.0;
};

}
