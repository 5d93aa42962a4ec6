#pragma once

#include "fit.hpp"

#include <complex>
#include <vector>

namespace vesband {

// the loop at one operating point; gain in Hz/V, pump in A, c2 with the varactors' junction
struct LoopPoint {
    double pump = 0.0;
    double resistance = 0.0;
    double c1 = 0.0;
    double c2 = 0.0;
    double gain = 0.0;
    double ratio = 24;
    double reference_hz = 250e6;
    bool sampling = true;
};

struct LoopFigures {
    double crossover_hz = 0.0;
    double bandwidth_hz = 0.0;
    double phase_margin_deg = 0.0;
};

LoopPoint loop_point(const Fit& fit, int band, int pump_code, double ratio, double vctrl);

// Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), in Ohm
std::complex<double> filter_impedance(const LoopPoint& point, double hz);

// open-loop gain Icp Kvco Z(s) / (N s), with e^(-s T/2) for the reference sampling
std::complex<double> open_loop(const LoopPoint& point, double hz);
double open_loop_phase_deg(const LoopPoint& point, double hz);
LoopFigures loop_figures(const LoopPoint& point);

// Phase error (divider minus reference) at each reference edge after a phase step, from the linear
// sampled loop: the pump's charge Icp e lands on C2 at each edge, and the filter and the oscillator's
// phase are integrated in between.
std::vector<double> linear_step(const LoopPoint& point, double step, int edges);

// largest difference of two responses at the same edges, as a share of the step
double step_difference(const std::vector<double>& model, const std::vector<double>& reference, double step);

}
