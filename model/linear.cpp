#include "linear.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace vesband {

namespace {

const double pi = 3.14159265358979323846;

double closed_loop_magnitude(const LoopPoint& point, double hz)
{
    auto g = open_loop(point, hz);
    return std::abs(g / (1.0 + g));
}

}

LoopPoint loop_point(const Fit& fit, int band, int pump_code, double ratio, double vctrl)
{
    LoopPoint point;
    point.pump = 0.5 * (fit.pump_current(pump_code, false, true) + fit.pump_current(pump_code, false, false));
    point.resistance = fit.resistance;
    point.c1 = fit.c1;
    point.c2 = fit.filter_c2();
    point.gain = fit.gain(band, vctrl);
    point.ratio = ratio;
    point.reference_hz = fit.reference_hz;
    return point;
}

std::complex<double> filter_impedance(const LoopPoint& point, double hz)
{
    std::complex<double> s(0.0, 2 * pi * hz);
    double total = point.c1 + point.c2;
    double series = point.c1 * point.c2 / total;
    return (1.0 + s * point.resistance * point.c1) / (s * total * (1.0 + s * point.resistance * series));
}

std::complex<double> open_loop(const LoopPoint& point, double hz)
{
    std::complex<double> s(0.0, 2 * pi * hz);
    auto gain = point.pump * point.gain * filter_impedance(point, hz) / (point.ratio * s);
    if (point.sampling)
        gain *= std::exp(-s * 0.5 / point.reference_hz);
    return gain;
}

// written term by term, so that it does not wrap
double open_loop_phase_deg(const LoopPoint& point, double hz)
{
    double w = 2 * pi * hz;
    double series = point.c1 * point.c2 / (point.c1 + point.c2);
    double phase = -pi + std::atan(w * point.resistance * point.c1) - std::atan(w * point.resistance * series);
    if (point.sampling)
        phase -= w * 0.5 / point.reference_hz;
    return phase * 180 / pi;
}

LoopFigures loop_figures(const LoopPoint& point)
{
    if (point.pump <= 0 || point.resistance <= 0 || point.c1 <= 0 || point.c2 <= 0 || point.gain <= 0 ||
        point.ratio < 1.0)
        throw std::runtime_error("linear loop: pump, filter, gain and ratio must be positive");

    // the open-loop magnitude falls monotonically
    LoopFigures figures;
    double low = 1e3, high = 1e10;
    for (int k = 0; k < 200; k++) {
        double middle = std::sqrt(low * high);
        if (std::abs(open_loop(point, middle)) > 1.0)
            low = middle;
        else
            high = middle;
    }
    figures.crossover_hz = std::sqrt(low * high);
    figures.phase_margin_deg = 180.0 + open_loop_phase_deg(point, figures.crossover_hz);

    // past any peaking, the first fall of the closed loop below 1/sqrt(2)
    const double edge = 1.0 / std::sqrt(2.0);
    double below = 0.0, above = 0.0;
    for (double hz = 1e3; hz < 1e10; hz *= 1.01) {
        if (closed_loop_magnitude(point, hz) < edge) {
            below = hz;
            above = hz / 1.01;
            break;
        }
    }
    if (below == 0.0)
        throw std::runtime_error("linear loop: no -3 dB point below 10 GHz");
    for (int k = 0; k < 100; k++) {
        double middle = 0.5 * (above + below);
        if (closed_loop_magnitude(point, middle) < edge)
            below = middle;
        else
            above = middle;
    }
    figures.bandwidth_hz = 0.5 * (above + below);
    return figures;
}

// State: e (divider minus reference, s), v (vctrl), u (R-C1 node), as deviations from lock.
// e' = -Kvco v / f0, C2 v' = -(v - u) / R, C1 u' = (v - u) / R, and each edge puts Icp e on C2.
std::vector<double> linear_step(const LoopPoint& point, double step, int edges)
{
    const double period = 1.0 / point.reference_hz;
    const double centre = point.ratio * point.reference_hz;
    const int substeps = 400;
    const double h = period / substeps;

    struct State {
        double e, v, u;
    };
    auto slope = [&](const State& x) {
        double through = (x.v - x.u) / point.resistance;
        return State{-point.gain * x.v / centre, -through / point.c2, through / point.c1};
    };

    State x{step, 0.0, 0.0};
    std::vector<double> errors;
    for (int edge = 0; edge < edges; edge++) {
        errors.push_back(x.e);
        x.v += point.pump * x.e / point.c2;
        for (int k = 0; k < substeps; k++) {
            State k1 = slope(x);
            State k2 = slope({x.e + h / 2 * k1.e, x.v + h / 2 * k1.v, x.u + h / 2 * k1.u});
            State k3 = slope({x.e + h / 2 * k2.e, x.v + h / 2 * k2.v, x.u + h / 2 * k2.u});
            State k4 = slope({x.e + h * k3.e, x.v + h * k3.v, x.u + h * k3.u});
            x.e += h / 6 * (k1.e + 2 * k2.e + 2 * k3.e + k4.e);
            x.v += h / 6 * (k1.v + 2 * k2.v + 2 * k3.v + k4.v);
            x.u += h / 6 * (k1.u + 2 * k2.u + 2 * k3.u + k4.u);
        }
    }
    return errors;
}

double step_difference(const std::vector<double>& model, const std::vector<double>& reference, double step)
{
    if (model.empty() || model.size() != reference.size() || step == 0.0)
        throw std::runtime_error("step comparison needs two responses of the same length and a step");
    double largest = 0.0;
    for (size_t k = 0; k < model.size(); k++)
        largest = std::max(largest, std::fabs(model[k] - reference[k]));
    return largest / std::fabs(step);
}

}
