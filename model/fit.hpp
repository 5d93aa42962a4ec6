#pragma once

#include <array>
#include <string>
#include <vector>

namespace vesband {

constexpr int band_count = 32;

// the pump's net charge into vctrl per reference cycle at zero phase error, the pfd driving it at a code
// into a forced control voltage, less the idle pump's current
struct ZeroCharge {
    int code = 0;
    double vctrl = 0.0;
    double coulombs = 0.0;
};

// the ring's dc current into vctrl at a band and control voltage, over whole ring cycles
struct RingCurrent {
    int band = 0;
    double vctrl = 0.0;
    double amperes = 0.0;
};

// Block parameters of one corner, in volts, amperes, ohms, farads and seconds. Pump currents are
// magnitudes; leakage is the current into vctrl with the pump idle. Positive zero-error charge or ring
// current flows into vctrl and leaves the divider early.
struct Fit {
    std::string corner;
    double vdd = 0.7;
    double reference_hz = 250e6;

    // loop filter
    double resistance = 10e3;
    double c1 = 21e-12;
    double c2 = 0.87e-12;
    double varactor = 0.0;
    double hold_resistance = 120.0;
    double hold_error = 0.0;
    double leakage = 0.0;

    // static terms, measured where the loop runs them; codes and bands rise
    std::vector<ZeroCharge> zero_charges = {{2, 0.35, 0.0}};
    std::vector<RingCurrent> ring_currents = {{8, 0.3, 0.0}};

    // pump at VDD/2, codes 0 and 31, steps linear in between
    std::array<double, 2> pump_up = {10e-6, 50e-6};
    std::array<double, 2> pump_down = {10e-6, 50e-6};
    std::array<double, 2> pump_up_gear = {40e-6, 200e-6};
    std::array<double, 2> pump_down_gear = {40e-6, 200e-6};

    // pfd-driven slope of charge per cycle against phase error on each side, in amperes, at the
    // measured codes in normal gear; empty in the built-in fits, which take the dc currents
    std::vector<double> slope_codes;
    std::vector<double> slope_up;
    std::vector<double> slope_down;

    // phase detector
    double window = 60e-12;
    double reset_width = 50e-12;

    // divider: first-edge cycles from preset 0 per ratio, and the cycles each trial preset adds
    double divider_delay = 40e-12;
    std::vector<int> restart_ratios;
    std::vector<double> restart_cycles;
    std::vector<double> restart_preset = {0.0};

    // period comparator: offset as a share of the reference frequency at each lead in degrees of the
    // halved period, linear in between
    std::vector<double> comparator_leads = {67.5};
    std::vector<double> comparator_offsets = {0.0};
    double comparator_resolution = 0.01;

    // duty corrector
    double duty_step = 0.003;
    int duty_centre = 64;
    double duty_detector = 2e-9;

    // oscillator: frequency of every band at each control level
    std::vector<double> levels;
    std::array<std::vector<double>, band_count> bands;

    double frequency(int band, double vctrl) const;
    double gain(int band, double vctrl) const;
    double pump_current(int code, bool gear, bool up) const;
    double pump_dc(int code, bool gear, bool up) const;
    double restart_latency(int ratio) const;
    double preset_cycles(int preset) const;
    double comparator_offset(double lead) const;
    double zero_charge(int code) const;
    double ring_current(int band) const;
    void set_ring_current(double amperes);
    double filter_c2() const { return c2 + varactor; }
};

Fit read_fit(const std::string& path);
void write_fit(const Fit& fit, const std::string& path);
void check_fit(const Fit& fit, const std::string& where);

Fit typical_fit();
Fit slow_fit();

// the code a binary search at VDD/2 ends on, with an ideal comparator
int search_band(const Fit& fit, double target_hz);

// control voltage at which the band runs at the target, on the fitted curve
double locked_vctrl(const Fit& fit, int band, double target_hz);

}
