#pragma once

#include "fit.hpp"

#include <array>
#include <cstdint>
#include <limits>
#include <random>
#include <vector>

namespace vesband {

// what the control logic drives into the analog side
struct Controls {
    bool bias_enable = false;
    bool hold = true;
    bool pfd_enable = false;
    bool gear = false;
    int band = 0;
    int icp_code = 0;
    int ratio = 24;
    bool restart = true;
    int preset = 0;
    bool swap = false;
    bool run = false;
    bool cmp_reset = true;
    bool strobe = false;
    bool dcc_enable = false;
    int duty_code = 64;
};

// R in series with C1, C2 (with the varactors' junction) across, the hold switch from the R-C1 node to
// VDD/2 and the gear resistor in parallel with R. Between events the pump current is constant, so the
// two node voltages follow x' = A x + b exactly.
class Filter {
public:
    explicit Filter(const Fit& fit);

    void set(double vctrl, double c1_node);
    void drive(double current, bool hold, bool gear);
    void advance(double dt);
    double peek(double dt) const;

    double vctrl() const { return state_[0]; }
    double c1_node() const { return state_[1]; }
    double current() const { return current_; }

private:
    void response(double dt, std::array<double, 2>& out) const;

    double c1_, c2_, resistance_, hold_resistance_, hold_level_;
    double current_ = 0.0;
    std::array<double, 2> state_;
    std::array<std::array<double, 2>, 2> matrix_ = {};
    std::array<double, 2> input_ = {};
    double fast_ = 0.0;
    double slow_ = 0.0;
};

// the analog core around the logic: oscillator, divider, phase detector and pump, filter, period
// comparator and duty corrector, advanced from event to event
class Plant {
public:
    explicit Plant(const Fit& fit, double input_duty = 0.5, uint32_t seed = 1);

    void apply(const Controls& next);
    void advance(double until);
    void reference_edge();

    bool faster() const { return faster_; }
    bool wide() const { return wide_; }
    bool duty_high() const { return duty_high_; }

    double time() const { return now_; }
    double vctrl() const { return filter_.vctrl(); }
    double c1_node() const { return filter_.c1_node(); }
    double oscillator_hz() const;
    double phase_error() const { return phase_error_; }
    double last_divider_edge() const { return last_divider_; }
    int divider_edges() const { return divider_edges_; }
    double spine_duty() const;
    const Controls& controls() const { return controls_; }
    const std::vector<double>& trial_leads() const { return trial_leads_; }
    const Fit& fit() const { return fit_; }

    void preset(double vctrl, double c1_node);
    void disturb_phase(double seconds);
    void place_divider(double edge);
    void set_input_duty(double duty) { input_duty_ = duty; }

private:
    static constexpr double never = std::numeric_limits<double>::infinity();

    double frequency_at(double dt) const;
    double cycles_over(double dt) const;
    double time_of_cycles(double cycles, double limit) const;
    void move_to(double t);
    void update_pump();
    void detector_reference();
    void detector_divider();
    void divider_edge();
    void sample_wide();
    bool reference_high(double t) const;
    bool divider_high(double t) const;
    void decide();

    Fit fit_;
    Filter filter_;
    Controls controls_;
    double now_ = 0.0;
    double phase_ = 0.0;
    double input_duty_;

    // divider
    bool counting_ = false;
    double next_count_ = 0.0;
    double divider_at_ = never;
    double last_divider_ = -1.0;
    int divider_edges_ = 0;
    double phase_error_ = 0.0;
    double released_at_ = never;
    bool trial_release_ = false;
    double lead_ = 0.0;
    std::vector<double> trial_leads_;

    // phase detector and pump
    bool up_ = false;
    bool down_ = false;
    double reset_at_ = never;
    double wide_at_ = never;
    bool wide_ = false;

    // period comparator
    double run_phase_ = 0.0;
    double run_time_ = 0.0;
    double counted_cycles_ = 0.0;
    double counted_time_ = 0.0;
    bool faster_ = false;
    std::mt19937 dead_band_;

    // duty detector
    double detected_duty_ = 0.0;
    double detector_time_ = 0.0;
    bool duty_high_ = false;
};

}
