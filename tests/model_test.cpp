#include "check.hpp"
#include "fit.hpp"
#include "linear.hpp"
#include "plant.hpp"
#include "step.hpp"
#include "sweep.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <unistd.h>

using namespace vesband;
using namespace vesband_test;

namespace {

const double pi = 3.14159265358979323846;

// must throw a runtime_error whose message holds the given text
void throws(const std::function<void()>& body, const std::string& text, const std::string& name)
{
    std::string message;
    try {
        body();
    } catch (const std::runtime_error& error) {
        message = error.what();
    }
    if (message.find(text) == std::string::npos)
        std::printf("  %s: message '%s' lacks '%s'\n", name.c_str(), message.c_str(), text.c_str());
    check(message.find(text) != std::string::npos, name);
}

// a fit with a flat 6 GHz band 5 and no leakage, so that charges and edges have exact answers
Fit flat_fit()
{
    Fit fit = typical_fit();
    fit.leakage = 0.0;
    fit.zero_charges = {{2, 0.35, 0.0}};
    fit.ring_currents = {{8, 0.3, 0.0}};
    fit.hold_error = 0.0;
    fit.bands[5] = std::vector<double>(fit.levels.size(), 6e9);
    return fit;
}

Controls running(int band, int ratio, bool pfd)
{
    Controls c;
    c.bias_enable = true;
    c.hold = false;
    c.pfd_enable = pfd;
    c.band = band;
    c.icp_code = 31;
    c.ratio = ratio;
    c.restart = false;
    return c;
}

void test_filter()
{
    Fit fit = flat_fit();
    double c2 = fit.filter_c2();

    // charge is conserved with hold open, and the resistor's drop settles to I R C1 / (C1 + C2)
    Filter filter(fit);
    filter.set(0.3, 0.3);
    filter.drive(20e-6, false, false);
    filter.advance(400e-9);
    near(fit.c1 * filter.c1_node() + c2 * filter.vctrl(), (fit.c1 + c2) * 0.3 + 20e-6 * 400e-9, 1e-20,
         "filter charge");
    near(filter.vctrl() - filter.c1_node(), 20e-6 * fit.resistance * fit.c1 / (fit.c1 + c2), 1e-7,
         "filter resistor drop");

    // gear halves the drop
    filter.set(0.3, 0.3);
    filter.drive(20e-6, false, true);
    filter.advance(400e-9);
    near(filter.vctrl() - filter.c1_node(), 10e-6 * fit.resistance * fit.c1 / (fit.c1 + c2), 1e-7,
         "gear resistor drop");

    // hold settles both nodes on VDD/2 from the rail
    filter.set(0.7, 0.0);
    filter.drive(0.0, true, false);
    filter.advance(2e-6);
    near(filter.vctrl(), 0.35, 1e-9, "hold vctrl");
    near(filter.c1_node(), 0.35, 1e-9, "hold c1 node");

    // against a fine Euler walk, hold closed and a pump current
    double v = 0.1, u = 0.5, dt = 1e-14;
    filter.set(v, u);
    filter.drive(-30e-6, true, false);
    for (int k = 0; k < 500000; k++) {
        double through = (v - u) / fit.resistance;
        double dv = (-30e-6 - through) / c2;
        double du = (through - (u - 0.35) / fit.hold_resistance) / fit.c1;
        v += dv * dt;
        u += du * dt;
    }
    near(filter.peek(5e-9), v, 1e-6, "filter against Euler, vctrl");
    filter.advance(5e-9);
    near(filter.c1_node(), u, 1e-6, "filter against Euler, c1 node");
}

void test_divider()
{
    Fit fit = flat_fit();
    Plant plant(fit);
    plant.preset(0.3, 0.3);
    Controls c = running(5, 24, false);
    c.restart = true;
    plant.apply(c);
    plant.advance(1.03e-9);

    // release at 6.18 cycles: counting starts from the edge at 7
    c.restart = false;
    plant.apply(c);
    int latency = static_cast<int>(fit.restart_latency(24));
    double first = (7 + latency - 1) / 6e9 + fit.divider_delay;
    plant.advance(first - 1e-12);
    check(plant.divider_edges() == 0, "no divider edge before the restart latency");
    plant.advance(first + 1e-12);
    near(plant.last_divider_edge(), first, 1e-15, "first divider edge after restart");
    plant.advance(first + 4e-9 + 1e-12);
    near(plant.last_divider_edge() - first, 24 / 6e9, 1e-15, "divider period");
    check(plant.divider_edges() == 2, "two divider edges");
}

// preset 3 adds 6 cycles to the first edge, and the trial's lead counts from the releasing edge
void test_divider_preset()
{
    Fit fit = flat_fit();
    Plant plant(fit);
    plant.preset(0.3, 0.3);
    Controls c = running(5, 24, false);
    c.restart = true;
    c.preset = 3;
    plant.apply(c);
    plant.advance(1.03e-9);

    c.restart = false;
    plant.apply(c);
    int latency = static_cast<int>(fit.restart_latency(24));
    double first = (7 + latency + 6 - 1) / 6e9 + fit.divider_delay;
    plant.advance(first - 1e-12);
    check(plant.divider_edges() == 0, "no divider edge before the preset's latency");
    plant.advance(first + 1e-12);
    near(plant.last_divider_edge(), first, 1e-15, "first divider edge after a preset restart");
    check(plant.trial_leads().size() == 1, "one trial lead");
    double cycles = (first - 1.03e-9 + 0.1e-9) * 6e9;
    near(plant.trial_leads().at(0), 180 * (1 - cycles / 24), 1e-6, "trial lead near a ratio of 1");

    // a preset that the fit has not measured
    Plant unknown(fit);
    c.restart = true;
    c.preset = 7;
    unknown.apply(c);
    c.restart = false;
    throws([&] { unknown.apply(c); }, "no restart cycles for preset 7", "unmeasured preset");
}

// filter charge over one compared edge pair with the given error
double cycle_charge(double error)
{
    Fit fit = flat_fit();
    fit.pump_up[1] = 52e-6;
    fit.pump_down[1] = 48e-6;
    Plant plant(fit);
    plant.preset(0.3, 0.3);
    plant.apply(running(5, 24, true));
    plant.place_divider(4e-9 + error);
    double c2 = fit.filter_c2();
    double before = fit.c1 * plant.c1_node() + c2 * plant.vctrl();
    plant.advance(4e-9);
    plant.reference_edge();
    plant.advance(5e-9);
    return fit.c1 * plant.c1_node() + c2 * plant.vctrl() - before;
}

void test_detector()
{
    // up for the error alone: the overlap in reset belongs to the measured charge at zero error
    near(cycle_charge(20e-12), 52e-6 * 20e-12, 1e-19, "charge, divider late");
    near(cycle_charge(-20e-12), -48e-6 * 20e-12, 1e-19, "charge, divider early");

    for (double error : {30e-12, -30e-12, 100e-12, -100e-12}) {
        Fit fit = flat_fit();
        Plant plant(fit);
        plant.preset(0.3, 0.3);
        plant.apply(running(5, 24, true));
        plant.place_divider(4e-9 + error);
        plant.advance(4e-9);
        plant.reference_edge();
        plant.advance(5e-9);
        bool want = std::fabs(error) > fit.window;
        check(plant.wide() == want, "wide at " + std::to_string(error * 1e12) + " ps");
        near(plant.phase_error(), error, 1e-15, "phase error at " + std::to_string(error * 1e12) + " ps");
    }
}

// with the divider held, every reference edge pumps up, and the control node stops at the supply
void test_rails()
{
    Fit fit = flat_fit();
    Plant plant(fit);
    plant.preset(0.3, 0.3);
    Controls c = running(5, 24, true);
    c.restart = true;
    plant.apply(c);
    for (int k = 1; k <= 200; k++) {
        plant.advance(k * 4e-9);
        plant.reference_edge();
    }
    near(plant.vctrl(), fit.vdd, 1e-3, "control node held at the supply");
    check(plant.wide(), "wide with no divider edge");
}

// one comparison of two four-cycle runs at VDD/2, as the search makes it
bool compare(const Fit& fit, int band, int ratio)
{
    Plant plant(fit);
    plant.preset(fit.vdd / 2, fit.vdd / 2);
    Controls c = running(band, ratio, false);
    c.hold = true;
    c.cmp_reset = true;
    plant.apply(c);
    double t = 0.0;
    auto step = [&](bool run, bool reset, bool strobe) {
        c.run = run;
        c.cmp_reset = reset;
        c.strobe = strobe;
        t += 4e-9;
        plant.advance(t);
        plant.reference_edge();
        plant.apply(c);
    };
    step(false, false, false);
    step(true, false, false);
    for (int k = 0; k < 4; k++)
        step(true, false, false);
    step(false, false, false);
    step(true, false, false);
    for (int k = 0; k < 4; k++)
        step(true, false, false);
    step(false, false, false);
    step(false, false, true);
    return plant.faster();
}

void test_comparator()
{
    Fit fit = flat_fit();
    fit.comparator_resolution = 0.001;
    fit.comparator_offsets = {0.0};
    fit.bands[7] = std::vector<double>(fit.levels.size(), 6e9 * 1.03);
    fit.bands[8] = std::vector<double>(fit.levels.size(), 6e9 * 0.97);
    check(compare(fit, 7, 24), "comparator, divider 3% fast");
    check(!compare(fit, 8, 24), "comparator, divider 3% slow");

    // an offset above the difference turns the answer
    fit.comparator_offsets = {0.04};
    check(!compare(fit, 7, 24), "comparator offset above a 3% difference");
    fit.comparator_offsets = {-0.04};
    check(compare(fit, 8, 24), "comparator offset below a -3% difference");

    // offsets fitted at two leads, linear between them and held beyond, rising and falling
    fit.comparator_leads = {50, 80};
    fit.comparator_offsets = {0.01, -0.02};
    near(fit.comparator_offset(60), 0.0, 1e-12, "offset between two leads");
    near(fit.comparator_offset(30), 0.01, 1e-12, "offset below the smaller lead");
    near(fit.comparator_offset(100), -0.02, 1e-12, "offset above the larger lead");
    fit.comparator_offsets = {-0.02, 0.01};
    near(fit.comparator_offset(70), 0.0, 1e-12, "offset between two leads, rising");
}

void test_duty()
{
    Fit fit = flat_fit();
    Plant plant(fit, 0.4);
    Controls c;
    c.dcc_enable = true;
    c.duty_code = fit.duty_centre;
    plant.apply(c);
    for (int k = 1; k <= 20; k++) {
        plant.advance(k * 4e-9);
        plant.reference_edge();
    }
    near(plant.spine_duty(), 0.4, 1e-12, "spine duty at the centre code");
    check(!plant.duty_high(), "duty_high low at 40%");

    c.duty_code = fit.duty_centre + 40;
    plant.apply(c);
    for (int k = 21; k <= 40; k++) {
        plant.advance(k * 4e-9);
        plant.reference_edge();
    }
    near(plant.spine_duty(), 0.4 + 40 * 0.003, 1e-12, "spine duty 40 codes up");
    check(plant.duty_high(), "duty_high at 52%");

    c.dcc_enable = false;
    plant.apply(c);
    near(plant.spine_duty(), 0.0, 0.0, "spine held low");
}

// Hand calculation. With C2 negligible and no sampling the loop is second order:
// wn^2 = Icp Kvco / (N C1), zeta = R C1 wn / 2, w3dB = wn sqrt(1 + 2 z^2 + sqrt((1 + 2 z^2)^2 + 1)),
// crossover wc^2 = (K^2 tz^2 + sqrt(K^4 tz^4 + 4 K^2)) / 2 with K = wn^2, and margin atan(wc tz).
void test_linear()
{
    LoopPoint point;
    point.pump = 12.6e-6;
    point.resistance = 10e3;
    point.c1 = 21e-12;
    point.c2 = 1e-18;
    point.gain = 3.5e9;
    point.ratio = 24;
    point.sampling = false;
    auto figures = loop_figures(point);

    double k = point.pump * point.gain / (point.ratio * point.c1);
    double wn = std::sqrt(k);
    double zeta = point.resistance * point.c1 * wn / 2;
    double a = 1 + 2 * zeta * zeta;
    double w3 = wn * std::sqrt(a + std::sqrt(a * a + 1));
    double tz = point.resistance * point.c1;
    double wc = std::sqrt((k * k * tz * tz + std::sqrt(k * k * k * k * tz * tz * tz * tz + 4 * k * k)) / 2);
    near(figures.bandwidth_hz, w3 / (2 * pi), 0.01 * w3 / (2 * pi), "second-order bandwidth");
    near(figures.crossover_hz, wc / (2 * pi), 0.01 * wc / (2 * pi), "second-order crossover");
    near(figures.phase_margin_deg, std::atan(wc * tz) * 180 / pi, 0.2, "second-order phase margin");

    // The design point: above the zero the gain is Icp Kvco R C1 / ((C1 + C2) N w), so the crossover
    // is near 3.8 MHz, the margin atan(wc R C1) - atan(wc R C1 C2 / (C1 + C2)) - wc T / 2 about 64.9
    // degrees, and the closed loop's -3 dB point near 1.5 times the crossover.
    point.pump = 50e-6 * 0.16 / 0.5;
    point.c2 = 0.87e-12;
    point.gain = 3.5e9;
    point.sampling = true;
    figures = loop_figures(point);
    double total = point.c1 + point.c2;
    double hand_crossover = point.pump * point.gain * point.resistance * point.c1 / (total * point.ratio);
    double tp = point.resistance * point.c1 * point.c2 / total;
    double hand_margin = (std::atan(hand_crossover * tz) - std::atan(hand_crossover * tp) -
                          hand_crossover * 2e-9) * 180 / pi;
    near(figures.crossover_hz, hand_crossover / (2 * pi), 0.08 * hand_crossover / (2 * pi), "design crossover");
    near(figures.phase_margin_deg, hand_margin, 2.0, "design phase margin");
    double ratio = figures.bandwidth_hz / figures.crossover_hz;
    check(ratio > 1.3 && ratio < 1.8, "design bandwidth near 1.5 times the crossover");

    // twice the pump current moves both figures well outside those tolerances
    point.pump *= 2;
    auto doubled = loop_figures(point);
    check(doubled.crossover_hz > 1.6 * figures.crossover_hz, "twice the pump, crossover");
    check(std::fabs(doubled.bandwidth_hz - figures.bandwidth_hz) > 0.3 * figures.bandwidth_hz,
          "twice the pump, bandwidth");
}

// Without leakage the event model and the linear sampled loop must agree closely; the comparison at
// the agreement row's 20% must refuse the same response with the wrong sign or time scale.
void test_step()
{
    Fit fit = typical_fit();
    fit.leakage = 0.0;
    fit.zero_charges = {{2, 0.35, 0.0}};
    fit.ring_currents = {{8, 0.3, 0.0}};
    auto table = std::vector<int>(band_count, 2);
    auto setup = step_setup(fit, 6.0e9, table);
    check(setup.band == search_band(fit, 6.0e9), "step band from the search");
    near(fit.frequency(setup.band, setup.vctrl), 6.0e9, 1e3, "step starts locked");

    // a band and code given as a transistor run chose them
    int other_band = setup.band + 1;
    auto given = step_setup(fit, 6.0e9, other_band, 7);
    check(given.band == other_band && given.pump_code == 7, "step band and code as given");
    near(fit.frequency(other_band, given.vctrl), 6.0e9, 1e3, "given band starts locked");
    check(given.vctrl > setup.vctrl, "a slower band locks higher");
    throws([&] { step_setup(fit, 6.0e9, 32, 2); }, "out of range", "band out of range");
    throws([&] { step_setup(fit, 6.0e9, 3, -1); }, "out of range", "pump code out of range");
    throws([&] { step_setup(fit, 6.0e9, 31, 2); }, "does not reach", "band below the target");

    // both filter nodes 1 mV low: the ring runs slow by the gain's share and the divider falls behind
    auto low = setup;
    low.vctrl_offset = -1e-3;
    low.c1_offset = -1e-3;
    auto drift = model_step(fit, low, 0.0, 3);
    double slip = fit.gain(setup.band, setup.vctrl) * 1e-3 / 6.0e9 * 4e-9;
    near(drift[1] - drift[0], slip, 0.2 * slip, "filter 1 mV low, divider late by the frequency error");

    const double error = 30e-12;
    const int edges = 50;
    auto model = model_step(fit, setup, error, edges);
    auto point = loop_point(fit, setup.band, setup.pump_code, setup.ratio, setup.vctrl);
    auto linear = linear_step(point, error, edges);
    near(model.front(), error, 1e-15, "step starts at the error");
    double agreement = step_difference(model, linear, error);
    if (agreement > 0.05)
        std::printf("  model against linear: %.3f of the step\n", agreement);
    check(agreement < 0.05, "event model within 5% of the linear loop");

    std::vector<double> negated, slower, faster;
    for (int k = 0; k < edges; k++) {
        negated.push_back(-model[k]);
        slower.push_back(model[k / 2]);
        faster.push_back(model[std::min(edges - 1, 2 * k)]);
    }
    check(step_difference(negated, linear, error) > 0.2, "wrong sign fails");
    check(step_difference(slower, linear, error) > 0.2, "twice as slow fails");
    check(step_difference(faster, linear, error) > 0.2, "twice as fast fails");
    throws([&] { step_difference(model, std::vector<double>(edges - 1, 0.0), error); }, "same length",
           "responses of unequal length");

    // Charge at zero error settles the loop with the divider early by the charge over the pump's gain,
    // and twice the charge settles twice as far; the ring's current into vctrl acts as leakage does.
    double pump = 0.5 * (fit.pump_current(setup.pump_code, false, true) +
                         fit.pump_current(setup.pump_code, false, false));
    fit.zero_charges = {{setup.pump_code, setup.vctrl, 10e-12 * pump}};
    double once = model_step(fit, setup, error, 500).back();
    near(once, -10e-12, 0.5e-12, "zero-error charge, divider early");
    fit.zero_charges[0].coulombs *= 2;
    double twice = model_step(fit, setup, error, 500).back();
    near(twice, -20e-12, 0.5e-12, "twice the zero-error charge, divider early by twice as much");
    near(twice / once, 2.0, 0.05, "settled error in proportion to the zero-error charge");
    fit.zero_charges = {{setup.pump_code, setup.vctrl, 0.0}};
    fit.ring_currents = {{setup.band, setup.vctrl, -50e-9}};
    near(model_step(fit, setup, error, 500).back(), 50e-9 * 4e-9 / pump, 0.5e-12,
         "ring current out of vctrl, divider late");
    fit.ring_currents = {{setup.band + 1, setup.vctrl, 0.0}, {setup.band + 3, setup.vctrl, 0.0}};
    fit.set_ring_current(-50e-9);
    near(model_step(fit, setup, error, 500).back(), 50e-9 * 4e-9 / pump, 0.5e-12,
         "a replaced ring current at every band");
    fit.ring_currents = {{8, 0.3, 0.0}};
    fit.leakage = -50e-9;
    near(model_step(fit, setup, error, 500).back(), 50e-9 * 4e-9 / pump, 0.5e-12,
         "leakage out of vctrl, divider late");
}

// a start measured on a transistor deck: a ring on its curve starts as from lock, and one 1000 ppm off
// its curve moves the divider by that share of each reference period
void test_measured_start()
{
    Fit fit = typical_fit();
    fit.leakage = 0.0;
    fit.zero_charges = {{2, 0.35, 0.0}};
    fit.ring_currents = {{8, 0.3, 0.0}};
    auto setup = step_setup(fit, 6.0e9, std::vector<int>(band_count, 2));
    double curve = fit.frequency(setup.band, setup.vctrl);

    auto on_curve = setup;
    measured_start(fit, on_curve, setup.vctrl, setup.vctrl - 1e-3, curve, setup.vctrl);
    near(on_curve.frequency_scale, 1.0, 1e-12, "start on the curve keeps it");
    near(on_curve.vctrl_offset, 0.0, 1e-12, "start at the locked voltage");
    near(on_curve.c1_offset, -1e-3, 1e-12, "start C1 1 mV low");

    auto elsewhere = setup;
    double other = setup.vctrl + 0.02;
    measured_start(fit, elsewhere, setup.vctrl, setup.vctrl, 1.001 * fit.frequency(setup.band, other), other);
    near(elsewhere.frequency_scale, 1.001, 1e-9, "scale from the voltage the frequency was read at");

    double slip = 1e-3 * 4e-9;
    for (double share : {1.001, 0.999}) {
        auto measured = setup;
        measured_start(fit, measured, setup.vctrl, setup.vctrl, share * curve, setup.vctrl);
        auto errors = model_step(fit, measured, 0.0, 3);
        double want = share > 1 ? -slip : slip;
        near(errors[1] - errors[0], want, 0.2 * slip,
             share > 1 ? "ring 1000 ppm fast, divider early" : "ring 1000 ppm slow, divider late");
    }
    throws([&] { measured_start(fit, setup, setup.vctrl, setup.vctrl, 0.0, setup.vctrl); }, "no ring frequency",
           "a start without a frequency fails");
}

// The zero-error charge is taken at the pump's code, linear in its dc current between the measured
// codes and the end code's outside them; the ring's current linear in the band, likewise.
void test_static_terms()
{
    Fit fit = typical_fit();
    fit.zero_charges = {{4, 0.30, 0.05e-15}, {14, 0.376, 0.17e-15}};
    check_fit(fit, "static terms test");
    near(fit.zero_charge(4), 0.05e-15, 1e-24, "zero-error charge at a measured code");
    near(fit.zero_charge(14), 0.17e-15, 1e-24, "zero-error charge at the other code");
    near(fit.zero_charge(9), 0.11e-15, 1e-24, "midpoint in current between two codes");
    double share = (fit.pump_dc(6, false, true) + fit.pump_dc(6, false, false) - fit.pump_dc(4, false, true) -
                    fit.pump_dc(4, false, false)) /
                   (fit.pump_dc(14, false, true) + fit.pump_dc(14, false, false) - fit.pump_dc(4, false, true) -
                    fit.pump_dc(4, false, false));
    near(share, 0.2, 1e-12, "code 6 a fifth of the current from code 4 to 14");
    near(fit.zero_charge(6), 0.05e-15 + 0.2 * 0.12e-15, 1e-24, "between two codes by the current");
    near(fit.zero_charge(0), 0.05e-15, 0, "below the measured codes, the lowest");
    near(fit.zero_charge(31), 0.17e-15, 0, "above the measured codes, the highest");
    fit.zero_charges = {{4, 0.30, 0.17e-15}, {14, 0.376, 0.05e-15}};
    near(fit.zero_charge(9), 0.11e-15, 1e-24, "falling charge, midpoint");
    near(fit.zero_charge(2), 0.17e-15, 0, "falling charge, below the codes");
    near(fit.zero_charge(20), 0.05e-15, 0, "falling charge, above the codes");

    fit.ring_currents = {{5, 0.30, -60e-9}, {21, 0.376, -20e-9}};
    near(fit.ring_current(13), -40e-9, 1e-18, "ring current midway between bands");
    near(fit.ring_current(9), -50e-9, 1e-18, "ring current a quarter of the way");
    near(fit.ring_current(0), -60e-9, 0, "ring current below the bands");
    near(fit.ring_current(31), -20e-9, 0, "ring current above the bands");
    fit.set_ring_current(0.0);
    near(fit.ring_current(5), 0.0, 0, "replaced ring current at a band");
    near(fit.ring_current(13), 0.0, 0, "replaced ring current between bands");

    fit.zero_charges = {{14, 0.376, 0.0}, {4, 0.30, 0.0}};
    throws([&] { check_fit(fit, "test"); }, "must rise", "falling zero_charge codes fail");
    fit.zero_charges.clear();
    throws([&] { check_fit(fit, "test"); }, "zero_charge point", "no zero_charge fails");
    fit.zero_charges = {{4, 0.30, 20e-15}};
    throws([&] { check_fit(fit, "test"); }, "above 10 fC", "a large zero_charge fails");
    fit.zero_charges = {{4, 0.30, 0.0}};
    fit.ring_currents.clear();
    throws([&] { check_fit(fit, "test"); }, "ring_current point", "no ring_current fails");
    fit.ring_currents = {{5, 0.9, 0.0}};
    throws([&] { check_fit(fit, "test"); }, "outside the supply", "a ring_current above the supply fails");
}

// The pfd-driven slope replaces the dc current as the loop's gain, between the measured codes and
// beyond them at the end codes' ratio; gear keeps the dc current.
void test_pump_gain()
{
    Fit fit = typical_fit();
    double dc_up = fit.pump_current(8, false, true);
    near(dc_up, fit.pump_dc(8, false, true), 0, "no slopes, the dc current");
    fit.slope_codes = {0, 16};
    fit.slope_up = {1.8 * fit.pump_dc(0, false, true), 1.1 * fit.pump_dc(16, false, true)};
    fit.slope_down = {0.9 * fit.pump_dc(0, false, false), 0.8 * fit.pump_dc(16, false, false)};
    check_fit(fit, "pump gain test");
    near(fit.pump_current(0, false, true), 1.8 * fit.pump_dc(0, false, true), 1e-15, "slope at a measured code");
    near(fit.pump_current(8, false, true), 0.5 * (fit.slope_up[0] + fit.slope_up[1]), 1e-15,
         "slope halfway between the codes");
    near(fit.pump_current(31, false, false), 0.8 * fit.pump_dc(31, false, false), 1e-15,
         "the end code's ratio beyond it");
    near(fit.pump_current(16, false, false), 0.8 * fit.pump_dc(16, false, false), 1e-15, "down side its own");
    near(fit.pump_current(16, true, true), fit.pump_dc(16, true, true), 0, "gear takes the dc current");

    // the linear loop takes the slope: twice the gain on both sides moves the bandwidth a long way
    Fit doubled = typical_fit();
    doubled.slope_codes = {0, 31};
    doubled.slope_up = {2 * doubled.pump_dc(0, false, true), 2 * doubled.pump_dc(31, false, true)};
    doubled.slope_down = {2 * doubled.pump_dc(0, false, false), 2 * doubled.pump_dc(31, false, false)};
    auto plain = loop_figures(loop_point(typical_fit(), 5, 1, 24, 0.3));
    auto strong = loop_figures(loop_point(doubled, 5, 1, 24, 0.3));
    check(strong.bandwidth_hz > 1.5 * plain.bandwidth_hz, "twice the slope, bandwidth");

    fit.slope_up[0] = 3 * fit.pump_dc(0, false, true);
    throws([&] { check_fit(fit, "test"); }, "factor of 2", "a slope far from the dc current fails");
    fit.slope_up[0] = fit.pump_dc(0, false, true);
    fit.slope_codes = {16, 0};
    throws([&] { check_fit(fit, "test"); }, "must rise", "falling slope codes fail");
    fit.slope_codes = {0};
    throws([&] { check_fit(fit, "test"); }, "triples", "unequal slope lists fail");
}

// Search outcomes: a target far from every trial has one, a target within the resolution of a trial's
// frequency has that trial decided both ways.
void test_search_outcomes()
{
    Fit fit = typical_fit();
    double half = fit.vdd / 2;
    int ideal = search_band(fit, 4.5e9);
    auto far = search_outcomes(fit, 4.5e9, 0.0);
    check(far.size() == 1 && far[0] == ideal, "no resolution, the ideal code alone");

    // band 8 at VDD/2 is a trial of the search for targets just below it
    double band8 = fit.frequency(8, half);
    auto above = search_outcomes(fit, band8 * 1.005, 0.01);
    auto below = search_outcomes(fit, band8 * 0.995, 0.01);
    check(above.size() == 2 && below.size() == 2, "a trial within 1% gives two outcomes");
    check(search_band(fit, band8 * 1.005) == 7 && search_band(fit, band8 * 0.995) == 8, "ideal codes either side");
    check(above == below && above[0] == 7 && above[1] == 8, "both codes either side of the trial");
    auto outside = search_outcomes(fit, band8 * 0.985, 0.01);
    check(outside.size() == 1 && outside[0] == 8, "1.5% away, the ideal code alone");
    throws([&] { search_outcomes(fit, 0, 0.01); }, "positive", "a zero target fails");
}

// sweep figures take the least and greatest over every locked point, whichever comes first
void test_sweep_figures()
{
    SweepPoint a, b, c;
    a.locked = b.locked = true;
    a.figures = {1e6, 4e6, 61.0};
    a.vctrl = 0.25;
    b.figures = {2e6, 7e6, 57.0};
    b.vctrl = 0.41;
    c.locked = false;
    auto forward = sweep_figures({a, b, c});
    auto backward = sweep_figures({c, b, a});
    for (const auto& f : {forward, backward}) {
        near(f.bandwidth_min_hz, 4e6, 0, "sweep least bandwidth");
        near(f.bandwidth_max_hz, 7e6, 0, "sweep greatest bandwidth");
        near(f.phase_margin_min_deg, 57.0, 0, "sweep least margin");
        near(f.vctrl_min, 0.25, 0, "sweep lowest vctrl");
        near(f.vctrl_max, 0.41, 0, "sweep highest vctrl");
        check(f.points == 3 && f.unlocked == 1, "sweep counts");
    }
    throws([&] { sweep_figures({c}); }, "no target", "a sweep without lock fails");

    // on the typical fit every target locks, within the control range the bands allow
    auto table = std::vector<int>(band_count, 4);
    auto swept = sweep_figures(target_sweep(typical_fit(), table, 3.0e9, 6.0e9, 50e6));
    check(swept.unlocked == 0 && swept.points >= 61, "typical sweep locks at every target");
    check(swept.vctrl_min > 0.1 && swept.vctrl_max < 0.5, "typical sweep's control range");
    throws([&] { target_sweep(typical_fit(), {1, 2}, 3.0e9, 6.0e9, 50e6); }, "every band", "a short table fails");
}

// The table's code at a band is the best of its neighbours, and a stronger pump asks for lower codes.
void test_pump_table()
{
    Fit fit = typical_fit();
    TableAim aim;
    aim.step_hz = 50e6;
    auto choice = pump_table_from({fit}, aim);
    check(choice.used[5] && choice.used[20] && !choice.used[0], "bands the sweep reaches");
    // each band's code is its best, so no shifted table has a larger least margin, above or below
    auto least = [](const TableChoice& c) {
        double worst = 1e300;
        for (int band = 0; band < band_count; band++)
            if (c.used[band])
                worst = std::min(worst, c.margin[band]);
        return worst;
    };
    near(least(table_margins({fit}, aim, choice.codes)), least(choice), 1e-12, "margins of the chosen table");
    for (int shift : {-2, -1, 1, 2}) {
        auto shifted = choice.codes;
        for (auto& code : shifted)
            code = std::clamp(code + shift, 0, 31);
        check(least(table_margins({fit}, aim, shifted)) < least(choice), "a table shifted by " + std::to_string(shift));
    }

    Fit strong = fit;
    strong.slope_codes = {0, 31};
    strong.slope_up = {1.9 * fit.pump_dc(0, false, true), 1.9 * fit.pump_dc(31, false, true)};
    strong.slope_down = {1.9 * fit.pump_dc(0, false, false), 1.9 * fit.pump_dc(31, false, false)};
    auto weaker = pump_table_from({strong}, aim);
    check(weaker.codes[20] < choice.codes[20], "a stronger pump takes a lower code");

    // a table good for one fit is judged on both when two are given
    auto both = pump_table_from({fit, strong}, aim);
    check(both.margin[20] <= choice.margin[20] && both.margin[20] <= weaker.margin[20], "two fits, the worse margin");
    throws([] { pump_table_from({}, TableAim{}); }, "at least one fit", "no fit fails");

    // an end outcome on the stronger fit holds its band to the sweep's window there alone: band 20's code
    // falls, no lower than the stronger fit's own sweep asks, and the other bands keep theirs
    double target = fit.frequency(20, 0.3);
    auto held = pump_table_from({fit}, aim, {{strong, target, 20}});
    check(held.codes[20] < choice.codes[20] && held.codes[20] >= weaker.codes[20], "an end outcome lowers its band's code");
    for (int band : {5, 12, 27})
        check(held.codes[band] == choice.codes[band], "an end outcome leaves band " + std::to_string(band));
    auto point = loop_figures(loop_point(strong, 20, held.codes[20], target / strong.reference_hz,
                                         locked_vctrl(strong, 20, target)));
    check(point.bandwidth_hz <= aim.bandwidth_high || held.margin[20] < 0, "the end outcome's margin says where it stands");
    // an end outcome that the sweep's own code already holds leaves that code
    auto same = pump_table_from({fit}, aim, {{fit, target, 20}});
    check(same.codes == choice.codes, "an end outcome the table holds changes nothing");
    // one that no code can hold with the sweep moves the code no further than the sweep allows
    Fit stronger = fit;
    stronger.slope_codes = {0, 31};
    stronger.slope_up = {8 * fit.pump_dc(0, false, true), 8 * fit.pump_dc(31, false, true)};
    stronger.slope_down = {8 * fit.pump_dc(0, false, false), 8 * fit.pump_dc(31, false, false)};
    auto pressed = pump_table_from({fit}, aim, {{stronger, target, 20}});
    check(pressed.codes[20] < choice.codes[20], "an end outcome out of reach still lowers its band's code");
    check(table_margins({fit}, aim, pressed.codes).margin[20] >= 0 && pressed.margin[20] < 0,
          "an end outcome out of reach keeps the sweep held and shows its miss");
    throws([&] { pump_table_from({fit}, aim, {{strong, target, 32}}); }, "out of range", "an end outcome's band past 31 fails");
    throws([&] { pump_table_from({fit}, aim, {{strong, 1e12, 20}}); }, "does not reach", "an unreachable end outcome fails");
}

// a copy of the typical fit file with the lines holding a text replaced, in /tmp
std::string fit_variant(const std::string& name, const std::string& holding, const std::string& replacement)
{
    std::ifstream in("tests/cases/model_fit.txt");
    std::string path = "/tmp/model_test_" + std::to_string(getpid()) + "_" + name + ".txt";
    std::ofstream out(path);
    for (std::string line; std::getline(in, line);)
        out << (line.find(holding) == std::string::npos ? line : replacement) << "\n";
    return path;
}

void test_fit_files()
{
    Fit fit = read_fit("tests/cases/model_fit.txt");
    near(fit.frequency(5, 0.35), 6.047e9, 1e3, "fit file band 5 at 0.35 V");
    near(fit.frequency(5, 0.275), 0.5 * (5.383e9 + 6.047e9), 1e3, "fit file interpolates");
    near(fit.pump_current(31, true, false), 197.8e-6, 1e-12, "fit file pump");
    near(fit.restart_latency(18), 8, 0, "fit file restart between two ratios");
    near(fit.preset_cycles(4), 8, 0, "fit file restart preset");
    near(fit.comparator_offset(66.5), 0.0024, 1e-12, "fit file comparator between its leads");
    near(fit.filter_c2(), 0.87e-12 + 2.031e-13, 1e-18, "varactor junction counted in C2");

    throws([] { read_fit("tests/cases/no_such_fit.txt"); }, "cannot be read", "missing fit file");
    throws([] { read_fit("tests/cases/model_fit_garbled.txt"); }, "is not a number", "garbled fit file");
    throws([] { read_fit("tests/cases/model_fit_short.txt"); }, "lacks", "fit file without keys");
    throws([] { read_fit("tests/cases/model_fit_band.txt"); }, "one frequency per level",
           "band with a missing level");
    throws([] { read_fit("tests/cases/garbled.txt"); }, "unknown key", "a waveform is not a fit");

    // both static tables read in falling order, and each line garbled or missing fails
    near(fit.zero_charge(9), 1.1e-16, 1e-25, "fit file zero-error charge between its codes");
    near(fit.zero_charge(2), 5e-17, 0, "fit file zero-error charge below its codes");
    near(fit.ring_current(13), -4e-8, 1e-17, "fit file ring current between its bands");
    near(fit.ring_current(31), -2e-8, 0, "fit file ring current above its bands");
    const struct {
        std::string name, holding, replacement, message;
    } variants[] = {
        {"zero_short", "zero_charge 4", "zero_charge 4 0.3", "takes a code"},
        {"zero_unit", "zero_charge 4", "zero_charge 4 0.3 5e-17C", "is not a number"},
        {"zero_code", "zero_charge 4", "zero_charge 4.5 0.3 5e-17", "code must be"},
        {"zero_twice", "zero_charge 4", "zero_charge 14 0.3 5e-17", "given twice"},
        {"zero_missing", "zero_charge", "", "lacks zero_charge"},
        {"ring_short", "ring_current 5", "ring_current 5 -6e-08", "takes a code"},
        {"ring_band", "ring_current 5", "ring_current 32 0.3 -6e-08", "code must be"},
        {"ring_missing", "ring_current", "", "lacks ring_current"},
    };
    for (const auto& variant : variants) {
        std::string path = fit_variant(variant.name, variant.holding, variant.replacement);
        throws([&] { read_fit(path); }, variant.message, "fit file, " + variant.name);
        std::remove(path.c_str());
    }
    near(fit.pump_current(8, false, true), 1.95e-5, 1e-15, "fit file pump gain at a measured code");
    near(fit.pump_current(4, false, false), 0.5 * (0.98e-5 + 1.9e-5), 1e-15, "fit file pump gain between codes");
    throws([] { read_pump_table("tests/cases/garbled.txt"); }, "not a 'band code' line", "garbled pump table");
}

}

int main()
{
    test_filter();
    test_divider();
    test_divider_preset();
    test_detector();
    test_rails();
    test_comparator();
    test_duty();
    test_linear();
    test_step();
    test_measured_start();
    test_static_terms();
    test_pump_gain();
    test_search_outcomes();
    test_sweep_figures();
    test_pump_table();
    test_fit_files();
    return summary();
}
