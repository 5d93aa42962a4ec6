#pragma once

#include "fit.hpp"

#include <string>
#include <vector>

namespace vesband {

struct StepSetup {
    int band = 0;
    int pump_code = 0;
    int ratio = 24;
    double vctrl = 0.0;

    // the filter's two nodes at the step, from the locked control voltage
    double vctrl_offset = 0.0;
    double c1_offset = 0.0;

    // the band's curve scaled by this factor, so that the model's ring runs at a measured frequency
    double frequency_scale = 1.0;
};

// the pump table file: one "band code" line per band, '#' comments
std::vector<int> read_pump_table(const std::string& path);

// the band that the search picks at VDD/2, its table pump code and the locked control voltage
StepSetup step_setup(const Fit& fit, double target_hz, const std::vector<int>& pump_table);

// a given band and pump code, as a transistor run chose them, with the locked control voltage
StepSetup step_setup(const Fit& fit, double target_hz, int band, int pump_code);

// a start measured on a transistor deck before the pfd's enable: the filter's two nodes at the step, and
// the ring's frequency at a control voltage, which sets the band's frequency scale
void measured_start(const Fit& fit, StepSetup& setup, double vctrl, double c1, double ring_hz, double ring_vctrl);

// Phase error (divider minus reference) at each reference edge from the first compared one, which
// carries the given error. The plant starts in lock with both filter nodes at the locked control
// voltage and the setup's offsets, the loop closed in its normal gear.
std::vector<double> model_step(const Fit& fit, const StepSetup& setup, double error, int edges);

}
