#include "plant.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace vesband {

namespace {

// The logic's outputs reach the analog side 0.1 ns after the reference edge in the transistor trial, and
// on the edge here, so a lead counts that delay in.
const double logic_delay = 0.1e-9;

}

Filter::Filter(const Fit& fit)
    : c1_(fit.c1),
      c2_(fit.filter_c2()),
      resistance_(fit.resistance),
      hold_resistance_(fit.hold_resistance),
      hold_level_(fit.vdd / 2 + fit.hold_error),
      state_{0.0, 0.0}
{
    drive(0.0, true, false);
}

void Filter::set(double vctrl, double c1_node)
{
    state_ = {vctrl, c1_node};
}

void Filter::drive(double current, bool hold, bool gear)
{
    double g = (gear ? 2.0 : 1.0) / resistance_;
    double g_hold = hold ? 1.0 / hold_resistance_ : 0.0;
    current_ = current;

    // C2 dv/dt = i - g (v - u), C1 du/dt = g (v - u) - g_hold (u - vhold)
    matrix_ = {{{-g / c2_, g / c2_}, {g / c1_, -(g + g_hold) / c1_}}};
    input_ = {current / c2_, g_hold * hold_level_ / c1_};

    // both modes are real and negative; with hold open the slow one is the pure integrator
    double trace = matrix_[0][0] + matrix_[1][1];
    double determinant = matrix_[0][0] * matrix_[1][1] - matrix_[0][1] * matrix_[1][0];
    fast_ = trace / 2 - std::sqrt(trace * trace / 4 - determinant);
    slow_ = determinant / fast_;
}

// x(dt) = e^(A dt) x0 + integral of e^(A s) b, each written by Sylvester's formula over the two modes
void Filter::response(double dt, std::array<double, 2>& out) const
{
    auto apply = [this](const std::array<double, 2>& x) {
        return std::array<double, 2>{matrix_[0][0] * x[0] + matrix_[0][1] * x[1],
                                     matrix_[1][0] * x[0] + matrix_[1][1] * x[1]};
    };
    auto integral = [dt](double mode) { return mode == 0.0 ? dt : std::expm1(mode * dt) / mode; };

    double e_slow = std::exp(slow_ * dt), e_fast = std::exp(fast_ * dt);
    double i_slow = integral(slow_), i_fast = integral(fast_);
    auto a_state = apply(state_);
    auto a_input = apply(input_);
    double span = slow_ - fast_;
    for (int k = 0; k < 2; k++) {
        double free = e_slow * (a_state[k] - fast_ * state_[k]) - e_fast * (a_state[k] - slow_ * state_[k]);
        double forced = i_slow * (a_input[k] - fast_ * input_[k]) - i_fast * (a_input[k] - slow_ * input_[k]);
        out[k] = (free + forced) / span;
    }
}

void Filter::advance(double dt)
{
    if (dt <= 0)
        return;
    std::array<double, 2> next;
    response(dt, next);
    state_ = next;
}

double Filter::peek(double dt) const
{
    if (dt <= 0)
        return state_[0];
    std::array<double, 2> next;
    response(dt, next);
    return next[0];
}

Plant::Plant(const Fit& fit, double input_duty, uint32_t seed)
    : fit_(fit), filter_(fit), input_duty_(input_duty), dead_band_(seed)
{
    check_fit(fit_, "plant");
    update_pump();
}

double Plant::frequency_at(double dt) const
{
    if (!controls_.bias_enable)
        return 0.0;
    return fit_.frequency(controls_.band, filter_.peek(dt));
}

double Plant::oscillator_hz() const
{
    return frequency_at(0.0);
}

// oscillator cycles over the next dt: four-point Gauss-Legendre on pieces of at most 100 ps
double Plant::cycles_over(double dt) const
{
    if (dt <= 0 || !controls_.bias_enable)
        return 0.0;
    static const double nodes[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563,
                                    0.8611363115940526};
    static const double weights[4] = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461,
                                      0.3478548451374538};
    int pieces = std::max(1, static_cast<int>(std::ceil(dt / 100e-12)));
    double width = dt / pieces;
    double sum = 0.0;
    for (int piece = 0; piece < pieces; piece++) {
        double centre = (piece + 0.5) * width;
        for (int k = 0; k < 4; k++)
            sum += weights[k] * frequency_at(centre + nodes[k] * width / 2);
    }
    return sum * width / 2;
}

// time within [0, limit] at which the oscillator has run the given cycles
double Plant::time_of_cycles(double cycles, double limit) const
{
    double low = 0.0, high = limit;
    double f = std::max(frequency_at(0.0), 1.0);
    double dt = std::clamp(cycles / f, low, high);
    for (int k = 0; k < 60; k++) {
        double miss = cycles_over(dt) - cycles;
        if (miss > 0)
            high = dt;
        else
            low = dt;
        if (std::fabs(miss) < 1e-9)
            return dt;
        double step = miss / std::max(frequency_at(dt), 1.0);
        double next = dt - step;
        dt = (next > low && next < high) ? next : 0.5 * (low + high);
    }
    return dt;
}

// The pump cannot drive the control node past a rail, so both filter nodes are held inside the supply
// at each event; the oscillator already sees the control voltage clamped in between.
void Plant::move_to(double t)
{
    double dt = t - now_;
    if (dt > 0) {
        phase_ += cycles_over(dt);
        filter_.advance(dt);
        double v = filter_.vctrl(), u = filter_.c1_node();
        if (v < 0 || v > fit_.vdd || u < 0 || u > fit_.vdd)
            filter_.set(std::clamp(v, 0.0, fit_.vdd), std::clamp(u, 0.0, fit_.vdd));
    }
    now_ = t;
}

void Plant::update_pump()
{
    double current = fit_.leakage + fit_.ring_current(controls_.band);
    if (controls_.pfd_enable && controls_.bias_enable) {
        double up = fit_.pump_current(controls_.icp_code, controls_.gear, true);
        double down = fit_.pump_current(controls_.icp_code, controls_.gear, false);

        // While both pulses overlap in reset the pump's net charge is part of the measured charge at
        // zero error, so it is not added again from the two sides' gains.
        if (up_ && !down_)
            current += up;
        if (down_ && !up_)
            current -= down;

        // the pump's charge at zero error, spread over the reference cycle
        current += fit_.zero_charge(controls_.icp_code) * fit_.reference_hz;
    }
    filter_.drive(current, controls_.hold, controls_.gear);
}

void Plant::advance(double until)
{
    while (now_ < until) {
        double horizon = std::min({until, divider_at_, reset_at_, wide_at_});

        // the divider's next count ends on an oscillator edge, found on the way to the horizon
        if (counting_ && divider_at_ == never) {
            double needed = next_count_ - phase_;
            if (needed <= 0 || cycles_over(horizon - now_) >= needed) {
                double dt = needed <= 0 ? 0.0 : time_of_cycles(needed, horizon - now_);
                move_to(now_ + dt);
                phase_ = next_count_;
                divider_at_ = now_ + fit_.divider_delay;
                next_count_ += controls_.ratio;
                continue;
            }
        }

        move_to(horizon);
        if (horizon == divider_at_) {
            divider_at_ = never;
            divider_edge();
        } else if (horizon == reset_at_) {
            reset_at_ = never;
            up_ = false;
            down_ = false;
            update_pump();
        } else if (horizon == wide_at_) {
            wide_at_ = never;
            sample_wide();
        }
    }
}

void Plant::reference_edge()
{
    detector_reference();

    double spine = spine_duty();
    double dt = now_ - detector_time_;
    detected_duty_ += (spine - detected_duty_) * -std::expm1(-dt / fit_.duty_detector);
    detector_time_ = now_;
    duty_high_ = detected_duty_ > 0.5;
}

// A trial's lead is that of its halved divider output near a ratio of 1: 180 (1 - m / N) degrees, with m
// the oscillator cycles from the reference edge that released the restart to the first divider edge.
void Plant::divider_edge()
{
    if (released_at_ != never) {
        double cycles = (now_ - released_at_ + logic_delay) * oscillator_hz();
        lead_ = 180.0 * (1.0 - cycles / controls_.ratio);
        if (trial_release_)
            trial_leads_.push_back(lead_);
        released_at_ = never;
    }
    last_divider_ = now_;
    divider_edges_++;
    double period = 1.0 / fit_.reference_hz;
    phase_error_ = now_ - std::round(now_ / period) * period;
    detector_divider();
}

// Tristate detector: the first edge starts its pulse and, a window later, samples both clocks for
// wide; the second starts its own, and both reset a reset width later. Edges during reset are lost.
void Plant::detector_reference()
{
    if (!controls_.pfd_enable || !controls_.bias_enable || reset_at_ != never || up_)
        return;
    up_ = true;
    if (down_)
        reset_at_ = now_ + fit_.reset_width;
    else
        wide_at_ = now_ + fit_.window;
    update_pump();
}

void Plant::detector_divider()
{
    if (!controls_.pfd_enable || !controls_.bias_enable || reset_at_ != never || down_)
        return;
    down_ = true;
    if (up_)
        reset_at_ = now_ + fit_.reset_width;
    else
        wide_at_ = now_ + fit_.window;
    update_pump();
}

void Plant::sample_wide()
{
    wide_ = !(reference_high(now_) && divider_high(now_));
}

bool Plant::reference_high(double t) const
{
    double period = 1.0 / fit_.reference_hz;
    double into = t - std::floor(t / period) * period;
    return into < period / 2;
}

// the divider's output is taken as high for half a reference period after its rising edge
bool Plant::divider_high(double t) const
{
    return last_divider_ >= 0 && t - last_divider_ < 0.5 / fit_.reference_hz;
}

void Plant::apply(const Controls& next)
{
    if (next.band < 0 || next.band >= band_count || next.ratio < 1 || next.icp_code < 0 || next.icp_code > 31 ||
        next.preset < 0 || next.preset > 7)
        throw std::runtime_error("plant: control out of range");
    Controls previous = controls_;
    controls_ = next;

    if (!next.pfd_enable || !next.bias_enable) {
        up_ = false;
        down_ = false;
        reset_at_ = never;
        wide_at_ = never;
        wide_ = false;
    }

    // restart holds the divider; the release is resynchronised to the oscillator, and a trial's preset
    // puts the first edge later
    if (next.restart) {
        counting_ = false;
        divider_at_ = never;
        released_at_ = never;
    } else if (previous.restart) {
        counting_ = true;
        next_count_ = std::floor(phase_) + fit_.restart_latency(next.ratio) + fit_.preset_cycles(previous.preset);
        released_at_ = now_;
        trial_release_ = !next.pfd_enable;
    }

    // comparator windows
    bool running = next.run && !next.cmp_reset;
    bool was_running = previous.run && !previous.cmp_reset;
    if (!running && was_running) {
        counted_cycles_ += phase_ - run_phase_;
        counted_time_ += now_ - run_time_;
    }
    if (next.cmp_reset) {
        counted_cycles_ = 0.0;
        counted_time_ = 0.0;
    }
    if (running && !was_running) {
        run_phase_ = phase_;
        run_time_ = now_;
    }
    if (next.strobe && !previous.strobe)
        decide();

    update_pump();
}

// faster when the divided frequency is above the reference by more than the offset; inside the
// resolution either answer can come, drawn from a fixed seed
void Plant::decide()
{
    bool running = controls_.run && !controls_.cmp_reset;
    double cycles = counted_cycles_ + (running ? phase_ - run_phase_ : 0.0);
    double seconds = counted_time_ + (running ? now_ - run_time_ : 0.0);
    if (seconds <= 0) {
        faster_ = false;
        return;
    }
    double difference = cycles / controls_.ratio / seconds / fit_.reference_hz - 1.0;
    double margin = difference - fit_.comparator_offset(lead_);
    if (std::fabs(margin) < fit_.comparator_resolution)
        faster_ = (dead_band_() & 1u) != 0;
    else
        faster_ = margin > 0;
}

double Plant::spine_duty() const
{
    if (!controls_.dcc_enable)
        return 0.0;
    double duty = input_duty_ + (controls_.duty_code - fit_.duty_centre) * fit_.duty_step;
    return std::clamp(duty, 0.0, 1.0);
}

void Plant::preset(double vctrl, double c1_node)
{
    filter_.set(vctrl, c1_node);
}

void Plant::disturb_phase(double seconds)
{
    next_count_ += seconds * oscillator_hz();
    if (divider_at_ != never)
        divider_at_ += seconds;
}

// the divider counting with its next output edge at the given time, as if released long before
void Plant::place_divider(double edge)
{
    counting_ = true;
    divider_at_ = never;
    next_count_ = phase_ + cycles_over(edge - fit_.divider_delay - now_);
}

}
