#include "check.hpp"
#include "measure.hpp"

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

using namespace vesband;
using namespace vesband_test;

namespace {

void throws(const std::function<void()>& body, const std::string& name)
{
    bool thrown = false;
    try {
        body();
    } catch (const MeasureError&) {
        thrown = true;
    }
    check(thrown, name);
}

struct Signal {
    std::vector<double> time, value;
};

// trapezoidal clock: period, high share, 10 ps edges, starting low at the given delay
Signal clock(double period, double high_share, double delay, int periods, double low = 0, double high = 0.7)
{
    Signal s;
    double edge = 10e-12;
    s.time.push_back(0);
    s.value.push_back(low);
    for (int k = 0; k < periods; ++k) {
        double start = delay + k * period;
        for (auto [t, v] : {std::pair{start, low}, {start + edge, high}, {start + high_share * period, high},
                            {start + high_share * period + edge, low}}) {
            s.time.push_back(t);
            s.value.push_back(v);
        }
    }
    s.time.push_back(delay + periods * period);
    s.value.push_back(low);
    return s;
}

std::vector<double> rising(const Signal& s, std::optional<double> level = std::nullopt)
{
    return edges(s.time, s.value, Edge::rising, level);
}

std::vector<double> falling(const Signal& s)
{
    return edges(s.time, s.value, Edge::falling);
}

void test_edges()
{
    Signal s = clock(200e-12, 0.4, 1e-9, 20);
    auto up = rising(s);
    auto down = falling(s);
    check(up.size() == 20 && down.size() == 20, "edges: one of each per period");
    near(up.at(0), 1e-9 + 5e-12, 1e-15, "edges: rising edge at mid-swing");
    near(down.at(0), 1e-9 + 80e-12 + 5e-12, 1e-15, "edges: falling edge after the high time");
    near(frequency(up), 5e9, 1, "freq: 5 GHz");
    near(duty_percent(up, down), 40.0, 1e-6, "duty: 40 percent");
    near(duty_percent(rising(clock(200e-12, 0.6, 1e-9, 20)), falling(clock(200e-12, 0.6, 1e-9, 20))), 60.0, 1e-6,
         "duty: 60 percent");

    auto low_level = rising(s, 0.1);
    near(low_level.at(0), 1e-9 + 10e-12 / 7, 1e-15, "edges: explicit level");

    Signal ringing;
    for (auto [t, v] : {std::pair{0.0, 0.0}, {1e-10, 0.0}, {1.1e-10, 0.36}, {1.2e-10, 0.34}, {1.3e-10, 0.37},
                        {1.4e-10, 0.7}, {3e-10, 0.7}, {3.1e-10, 0.0}, {4e-10, 0.0}}) {
        ringing.time.push_back(t);
        ringing.value.push_back(v);
    }
    auto once = rising(ringing);
    check(once.size() == 1, "edges: a wiggle inside the band is one edge");
    near(once.at(0), 1.2e-10 + 1e-11 / 3, 1e-16, "edges: the last crossing before the band is cleared");

    Window late{2e-9, 3e-9};
    auto windowed = edges(s.time, s.value, Edge::rising, std::nullopt, late);
    check(windowed.size() == 5, "edges: window keeps its own edges");
    throws([] { frequency({1e-9, 2e-9}); }, "freq: one period is not enough");
    Signal flat{{0, 1e-9}, {0.3, 0.3}};
    throws([&] { rising(flat); }, "edges: a flat signal fails");
}

void test_counts_and_pulses()
{
    Signal ck = clock(1.0 / 6e9, 0.5, 0.1e-9, 24 * 6);
    Signal div = clock(24.0 / 6e9, 0.25, 0.1e-9 + 3e-12, 6);
    auto n = counts(rising(ck), rising(div));
    check(n.size() == 5, "count: one per output period");
    bool all = true;
    for (int c : n)
        all = all && c == 24;
    check(all, "count: 24 clocks per period");

    Signal div13 = clock(13.0 / 6e9, 0.25, 0.1e-9 + 3e-12, 6);
    check(counts(rising(ck), rising(div13)).at(0) == 13, "count: 13 clocks per period");

    auto widths = pulse_widths(rising(ck), falling(ck));
    near(widths.at(0), 0.5 / 6e9, 1e-16, "pulse: half a period");
    Signal narrow = clock(1e-9, 0.1, 0, 3);
    near(pulse_widths(rising(narrow), falling(narrow)).at(1), 100e-12, 1e-16, "pulse: 100 ps");

    Signal a = clock(1e-9, 0.5, 1e-9, 3);
    Signal b = clock(1e-9, 0.5, 1.03e-9, 3);
    near(delay(rising(a), rising(b), 0), 30e-12, 1e-16, "delay: b 30 ps after a");
    near(delay(rising(b), rising(a), 0), 970e-12, 1e-16, "delay: a after b is the next edge");
    near(delay(rising(a), falling(a), 0), 500e-12, 1e-16, "delay: rising to falling");
    throws([&] { delay(rising(a), rising(b), 10e-9); }, "delay: no edge after the start fails");
}

void test_average_and_flatness()
{
    std::vector<double> t = {0, 1e-9, 2e-9, 4e-9};
    std::vector<double> i = {-1e-3, -1e-3, -3e-3, -3e-3};
    near(average(t, i, {0, 1e-9}), -1e-3, 1e-15, "average: constant part");
    near(average(t, i, {0, 4e-9}), -2.25e-3, 1e-15, "average: trapezoids");
    near(average(t, i, {0.5e-9, 1.5e-9}), -1.25e-3, 1e-15, "average: interpolated ends");
    throws([&] { average(t, i, {0, 5e-9}); }, "average: window past the data fails");

    std::vector<double> x = {0.1, 0.2, 0.3, 0.35, 0.4, 0.5, 0.6};
    std::vector<double> low_worse = {0.0, 0.9, 0.98, 1.0, 1.01, 1.04, 2.0};
    std::vector<double> high_worse = {2.0, 0.96, 0.99, 1.0, 1.02, 1.10, 0.0};
    near(flatness_percent(x, low_worse, 0.2, 0.5, 0.35), 10.0, 1e-9, "flat: worst at the low end");
    near(flatness_percent(x, high_worse, 0.2, 0.5, 0.35), 10.0, 1e-9, "flat: worst at the high end");
    std::vector<double> scaled = {0.0, 1.8, 1.96, 2.0, 2.02, 2.08, 4.0};
    near(flatness_percent(x, scaled, 0.2, 0.5, 0.35), 10.0, 1e-9, "flat: relative to its own middle");
    throws([&] { flatness_percent(x, low_worse, 0.05, 0.5, 0.35); }, "flat: range past the data fails");

    std::vector<double> supply = {0.7, 0.7, 0.7, 0.7};
    std::vector<double> low_first = {0.33, 0.352, 0.346, 0.35};
    std::vector<double> high_first = {0.37, 0.348, 0.354, 0.35};
    near(largest_distance(t, low_first, supply, 0.5, {1e-9, 4e-9}), 0.004, 1e-12, "distance: below half the supply");
    near(largest_distance(t, high_first, supply, 0.5, {1e-9, 4e-9}), 0.004, 1e-12, "distance: above half the supply");
    near(largest_distance(t, low_first, supply, 0.5, {0, 4e-9}), 0.02, 1e-12, "distance: window start counts");
    near(largest_distance(t, low_first, supply, 0.5, {0.5e-9, 4e-9}), 0.009, 1e-12, "distance: interpolated end");
    near(largest_distance(t, low_first, supply, 1.0, {1e-9, 4e-9}), 0.354, 1e-12, "distance: whole of b");
    throws([&] { largest_distance(t, low_first, supply, 0.5, {0, 5e-9}); }, "distance: window past the data fails");
}

void test_harmonic()
{
    std::vector<double> t;
    std::vector<double> sine;
    std::vector<double> pulses;
    std::vector<double> second;
    for (int i = 0; i <= 8000; ++i) {
        double time = i * 1e-12;
        t.push_back(time);
        sine.push_back(3.0 * std::sin(2 * M_PI * 250e6 * time + 0.4) + 1.0);
        pulses.push_back(std::fmod(time, 4e-9) < 1e-9 ? 2.0 : 0.0);
        second.push_back(std::cos(2 * M_PI * 500e6 * time));
    }
    near(harmonic_amplitude(t, sine, 250e6, {0, 8e-9}), 3.0, 1e-4, "harmonic: sine amplitude, offset ignored");
    near(harmonic_amplitude(t, sine, 250e6, {2e-9, 6e-9}), 3.0, 1e-4, "harmonic: one period from any start");
    near(harmonic_amplitude(t, pulses, 250e6, {0, 8e-9}), 4.0 / M_PI * std::sin(M_PI / 4), 2e-3,
         "harmonic: quarter-duty pulses");
    near(harmonic_amplitude(t, second, 250e6, {0, 8e-9}), 0.0, 1e-4, "harmonic: second harmonic is not the first");
    near(harmonic_amplitude(t, second, 500e6, {0, 8e-9}), 1.0, 1e-4, "harmonic: second harmonic at its own frequency");
    throws([&] { harmonic_amplitude(t, sine, 250e6, {0, 5e-9}); }, "harmonic: part of a period fails");
    throws([&] { harmonic_amplitude(t, sine, 250e6, {0, 9e-9}); }, "harmonic: window past the data fails");
}

void test_phase()
{
    double tref = 4e-9;
    Signal ref = clock(tref, 0.5, 1e-9, 60);
    Signal osc = clock(tref / 24, 0.5, 1e-9 + 27e-12, 60 * 24);
    Signal div = clock(tref, 0.25, 1e-9 + 30e-12, 60);
    Phase p = phase(rising(ref), rising(div), rising(osc), 50, 24);
    near(p.mean_ps, 30, 1e-6, "phase: div 30 ps late");
    near(p.wander_ps, 0, 1e-6, "phase: no wander");
    near(p.frequency_error_ppm, 0, 1e-3, "phase: no frequency error");
    check(p.count_errors == 0, "phase: right count");

    Signal early = clock(tref, 0.25, 1e-9 - 20e-12, 60);
    near(phase(rising(ref), rising(early), rising(osc), 50, 24).mean_ps, -20, 1e-6, "phase: div 20 ps early");

    Signal fast = clock(tref / 24 / (1 + 100e-6), 0.5, 1e-9 + 27e-12, 60 * 24);
    near(phase(rising(ref), rising(div), rising(fast), 50, 24).frequency_error_ppm, 100, 0.5,
         "phase: oscillator 100 ppm fast");
    Signal slow = clock(tref / 24 / (1 - 200e-6), 0.5, 1e-9 + 27e-12, 60 * 24);
    near(phase(rising(ref), rising(div), rising(slow), 50, 24).frequency_error_ppm, -200, 0.5,
         "phase: oscillator 200 ppm slow");

    auto d = rising(div);
    std::vector<double> moved;
    for (size_t k = 0; k < d.size(); ++k)
        moved.push_back(d[k] + (k % 2 ? 4e-12 : -3e-12));
    near(phase(rising(ref), moved, rising(osc), 50, 24).wander_ps, 7, 1e-6, "phase: 7 ps peak to peak");

    Signal osc25 = clock(tref / 25, 0.5, 1e-9 + 27e-12, 60 * 25);
    check(phase(rising(ref), rising(div), rising(osc25), 50, 24).count_errors == 50, "phase: wrong count found");
    throws([&] { phase(rising(ref), rising(div), rising(osc), 80, 24); }, "phase: too few cycles fails");
    Signal stopped = clock(tref, 0.25, 1e-9 + 30e-12, 30);
    throws([&] { phase(rising(ref), rising(stopped), rising(osc), 50, 24); }, "phase: a stopped divider fails");
}

// the oscillator's phase in cycles at the given frequency, half a cycle in at the first divider edge
Signal count(double frequency, double until)
{
    Signal s;
    for (double t = 0; t <= until; t += 10e-12) {
        s.time.push_back(t);
        s.value.push_back(frequency * (t - 1e-9 - 30e-12) + 0.5);
    }
    return s;
}

void test_phase_from_count()
{
    double tref = 4e-9;
    double until = 1e-9 + 61 * tref;
    Signal ref = clock(tref, 0.5, 1e-9, 60);
    Signal div = clock(tref, 0.25, 1e-9 + 30e-12, 60);
    Signal locked = count(24 / tref, until);
    Phase p = phase_from_count(rising(ref), rising(div), locked.time, locked.value, 50, 24);
    near(p.mean_ps, 30, 1e-6, "phase from count: div 30 ps late");
    near(p.wander_ps, 0, 1e-6, "phase from count: no wander");
    near(p.frequency_error_ppm, 0, 1e-3, "phase from count: no frequency error");
    check(p.count_errors == 0, "phase from count: right count");

    Signal fast = count(24 / tref * (1 + 100e-6), until);
    near(phase_from_count(rising(ref), rising(div), fast.time, fast.value, 50, 24).frequency_error_ppm, 100, 1e-3,
         "phase from count: oscillator 100 ppm fast");
    Signal slow = count(24 / tref * (1 - 200e-6), until);
    near(phase_from_count(rising(ref), rising(div), slow.time, slow.value, 50, 24).frequency_error_ppm, -200, 1e-3,
         "phase from count: oscillator 200 ppm slow");

    Signal count25 = count(25 / tref, until);
    check(phase_from_count(rising(ref), rising(div), count25.time, count25.value, 50, 24).count_errors == 50,
          "phase from count: wrong count found");
    Signal count12 = count(12 / tref, until);
    check(phase_from_count(rising(ref), rising(div), count12.time, count12.value, 50, 24).count_errors == 50,
          "phase from count: half the count found");

    Signal short_count = count(24 / tref, 1e-9 + 40 * tref);
    throws([&] { phase_from_count(rising(ref), rising(div), short_count.time, short_count.value, 50, 24); },
           "phase from count: a count short of the last divider edge fails");
    Signal falling_count = count(-24 / tref, until);
    throws([&] { phase_from_count(rising(ref), rising(div), falling_count.time, falling_count.value, 50, 24); },
           "phase from count: a falling count fails");
    throws([&] { phase_from_count(rising(ref), rising(div), locked.time, locked.value, 80, 24); },
           "phase from count: too few cycles fails");
}

// a filter charge that steps once a cycle, 1 ns after each reference edge, by the given amounts, on a
// steady drift of its own
Signal staircase(double period, double first, const std::vector<double>& steps, double drift = 0)
{
    Signal s;
    double level = 0;
    auto add = [&](double t) {
        s.time.push_back(t);
        s.value.push_back(level + drift * t / period);
    };
    add(0);
    for (size_t k = 0; k < steps.size(); ++k) {
        double at = first + k * period + 1e-9;
        add(at);
        level += steps[k];
        add(at + 10e-12);
    }
    add(first + steps.size() * period + 1e-9);
    return s;
}

void test_correction()
{
    double period = 4e-9, first = 10e-9;
    std::vector<double> errors = {20e-12, -15e-12, 8e-12, 1e-12, -30e-12};
    std::vector<double> refs, divs;
    for (size_t k = 0; k <= errors.size(); ++k) {
        refs.push_back(first + k * period);
        divs.push_back(refs.back() + (k < errors.size() ? errors[k] : 0.0));
    }
    // right signs: a rise after a late divider, a fall after an early one, unequal sizes
    std::vector<double> steps = {2e-15, -1.5e-15, 0.8e-15, -0.3e-15, -3e-15};
    Signal right = staircase(period, first, steps);
    Correction c = correction(refs, divs, right.time, right.value, 1, 2e-12);
    check(c.checked == 4, "correction: the 1 ps cycle is left out");
    check(c.sign_errors == 0, "correction: right signs");
    check(correction(refs, divs, right.time, right.value, -1, 2e-12).sign_errors == 4,
          "correction: a falling gain turns every sign");

    Signal swapped = staircase(period, first, {2e-15, 1.5e-15, 0.8e-15, -0.3e-15, -3e-15});
    check(correction(refs, divs, swapped.time, swapped.value, 1, 2e-12).sign_errors == 1,
          "correction: one wrong step found");
    check(correction(refs, divs, swapped.time, swapped.value, 1, 0).checked == 5,
          "correction: no threshold checks every cycle");

    // a drift of -1 fC a cycle, larger than the 0.8 fC step, is taken off, in either direction
    Signal falling = staircase(period, first, steps, -1e-15);
    check(correction(refs, divs, falling.time, falling.value, 1, 2e-12).sign_errors == 0,
          "correction: a falling drift is taken off");
    Signal rising = staircase(period, first, steps, 1e-15);
    check(correction(refs, divs, rising.time, rising.value, 1, 2e-12).sign_errors == 0,
          "correction: a rising drift is taken off");
    Signal drifting_swap = staircase(period, first, {2e-15, 1.5e-15, 0.8e-15, -0.3e-15, -3e-15}, -1e-15);
    check(correction(refs, divs, drifting_swap.time, drifting_swap.value, 1, 2e-12).sign_errors == 1,
          "correction: a wrong step found on a drift");

    std::vector<double> missing(divs.begin(), divs.begin() + 2);
    throws([&] { correction(refs, missing, right.time, right.value, 1, 2e-12); },
           "correction: a missing divider edge fails");
    throws([&] { correction(refs, divs, right.time, right.value, 0, 2e-12); }, "correction: a zero gain sign fails");
    throws([&] { correction({first}, divs, right.time, right.value, 1, 2e-12); },
           "correction: one reference edge fails");
    throws([&] { correction({1e-9, 5e-9}, divs, right.time, right.value, 1, 2e-12); },
           "correction: no idle cycle before the first edge fails");
}

void test_cycle_charges()
{
    // 10 uA for 20 ps after the edge of cycle 1 and 5 uA for 40 ps after the edge of cycle 2
    std::vector<double> time = {0, 4e-9, 4.001e-9, 4.021e-9, 4.022e-9, 8e-9, 8.001e-9, 8.041e-9, 8.042e-9, 16e-9};
    std::vector<double> current = {0, 0, 10e-6, 10e-6, 0, 0, 5e-6, 5e-6, 0, 0};
    std::vector<double> plus, minus(time.size(), 0.35);
    for (double t : time)
        plus.push_back(0.35 + t * 1e6);
    auto c = cycle_charges(time, current, plus, minus, 4e-9, 4e-9, 2, 2.5e-9, 0.5e-9);
    check(c.size() == 2, "cycles: one entry a cycle");
    near(c[0].charge_fc, 0.21, 1e-9, "cycles: 10 uA for 21 ps");
    near(c[1].charge_fc, 0.205, 1e-9, "cycles: 5 uA for 41 ps");
    near(c[0].edge, 4e-9, 1e-18, "cycles: edge times");
    near(c[0].offset_mv, 3.5, 1e-6, "cycles: offset 0.5 ns before the first edge");
    near(c[1].offset_mv, 7.5, 1e-6, "cycles: offset 0.5 ns before the second edge");
    throws([&] { cycle_charges(time, current, plus, minus, 4e-9, 4e-9, 4, 2.5e-9, 0.5e-9); },
           "cycles: a window past the data fails");
}

void test_ramp_capacitance()
{
    // 1 mA of ripple at 3 times a 6.1 GHz clock, and 5 uA drawn while the ramp runs from 2 ns
    double period = 1 / 6.1e9;
    std::vector<double> time, current, clock;
    for (int i = 0; i <= 40000; ++i) {
        double t = i * 0.1e-12;
        time.push_back(t);
        current.push_back(1e-3 * std::sin(2 * M_PI * 3 * t / period) + 1e-7 - (t > 2e-9 ? 5e-6 : 0));
    }
    for (double t = 0.1 * period; t < 4e-9; t += period)
        clock.push_back(t);
    near(ramp_capacitance(time, current, clock, Window{1e-9, 2e-9}, Window{2.4e-9, 3.6e-9}, 2.5e7), 0.2e-12, 0.002e-12,
         "capacitance: 5 uA at 25 mV/ns is 0.2 pF under 1 mA of ripple");
    near(ramp_capacitance(time, current, clock, Window{2.4e-9, 3.6e-9}, Window{1e-9, 2e-9}, 2.5e7), -0.2e-12, 0.002e-12,
         "capacitance: windows swapped turn the sign");
    throws([&] { ramp_capacitance(time, current, clock, Window{1e-9, 1.1e-9}, Window{2.4e-9, 3.6e-9}, 2.5e7); },
           "capacitance: a window shorter than a period fails");
    throws([&] { ramp_capacitance(time, current, clock, Window{1e-9, 2e-9}, Window{2.4e-9, 3.6e-9}, 0); },
           "capacitance: a zero slope fails");
}

void test_slopes()
{
    // 10 uA up and 20 uA down, charge in fC against error in ps, 1 fC offset at zero
    std::vector<std::pair<double, double>> points = {{-20, 1 - 0.4}, {-10, 1 - 0.2}, {0, 1}, {10, 1.1}, {20, 1.2}};
    Slopes s = slopes(points, 10, 20);
    near(s.min_ratio, 1, 1e-9, "slopes: ideal pump");
    near(s.max_ratio, 1, 1e-9, "slopes: ideal pump, greatest");
    check(s.nonmonotonic_steps == 0, "slopes: monotonic");
    near(s.static_phase_error_ps, 1 / 15.0 * 1e3, 1e-9, "slopes: 1 fC at 15 uA is 66.7 ps");

    std::vector<std::pair<double, double>> doubled = {{10, 1.2}, {-10, 0.8}, {0, 1}, {20, 1.4}};
    Slopes d = slopes(doubled, 10, 20);
    near(d.max_ratio, 2, 1e-9, "slopes: twice the up current found, unsorted input");
    near(d.min_ratio, 1, 1e-9, "slopes: down side as it should be");
    std::vector<std::pair<double, double>> swapped = {{-10, 1.2}, {0, 1}, {10, 1.1}};
    Slopes w = slopes(swapped, 10, 20);
    check(w.nonmonotonic_steps == 1, "slopes: a swapped sign is non-monotonic");
    near(w.min_ratio, -1, 1e-9, "slopes: a swapped sign gives a negative ratio");

    throws([] { slopes({{-10, 0}, {10, 1}, {20, 2}}, 10, 10); }, "slopes: no zero point fails");
    throws([] { slopes({{0, 0}, {10, 1}, {10, 2}}, 10, 10); }, "slopes: a repeated error fails");
    throws([] { slopes({{0, 0}, {10, 1}, {20, 2}}, 0, 10); }, "slopes: a zero current fails");
}

void test_side_gains()
{
    // 10 uA up and 20 uA down with 0.5 fC at zero and some noise: 1 fC per 100 ps is 10 uA
    std::vector<std::pair<double, double>> points = {
        {-40, 0.5 - 0.8}, {-20, 0.5 - 0.4}, {0, 0.5}, {20, 0.5 + 0.2}, {40, 0.5 + 0.4}};
    SideGains g = side_gains(points);
    near(g.up_a, 10e-6, 1e-12, "gains: up side 10 uA");
    near(g.dn_a, 20e-6, 1e-12, "gains: down side 20 uA");

    std::vector<std::pair<double, double>> swapped = {
        {40, 0.5 + 0.8}, {20, 0.5 + 0.4}, {0, 0.5}, {-20, 0.5 - 0.2}, {-40, 0.5 - 0.4}};
    SideGains w = side_gains(swapped);
    near(w.up_a, 20e-6, 1e-12, "gains: the larger slope on the up side, unsorted");
    near(w.dn_a, 10e-6, 1e-12, "gains: the smaller on the down side");

    // a bent up side: the fit through 0, 20 and 40 ps, not the last step alone
    SideGains b = side_gains({{-40, -0.8}, {-20, -0.4}, {0, 0}, {20, 0.2}, {40, 0.6}});
    near(b.up_a, 15e-6, 1e-12, "gains: least squares over the side");
    std::vector<std::pair<double, double>> inverted = {{-20, 0.2}, {-10, 0.1}, {0, 0}, {10, 0.1}, {20, 0.2}};
    check(side_gains(inverted).dn_a < 0, "gains: a down side of the wrong sign stays negative");

    throws([] { side_gains({{-20, -0.2}, {-10, -0.1}, {10, 0.1}, {20, 0.2}}); }, "gains: no zero point fails");
    throws([] { side_gains({{-20, -0.2}, {-10, -0.1}, {0, 0}, {10, 0.1}}); }, "gains: one point on a side fails");
    throws([] { side_gains({{0, 0}, {0, 0.1}, {0, 0.2}, {10, 0.1}, {20, 0.2}}); },
           "gains: a side of zero-error points alone fails");
}

void test_settle_and_largest()
{
    check(settled_from({5, 3, 1.05, 0.98, 1.0}, 0.1) == 2, "settle: from the third value");
    check(settled_from({1.0, 1.0, 1.0}, 0.1) == 0, "settle: settled from the start");
    check(settled_from({1.0, 1.3, 1.0}, 0.1) == 2, "settle: a late excursion counts");
    throws([] { settled_from({}, 0.1); }, "settle: no values fails");
    near(largest_magnitude({2, -3, 1}), 3, 0, "largest: a negative worst");
    near(largest_magnitude({-1, 3, -2}), 3, 0, "largest: a positive worst");
    throws([] { largest_magnitude({}); }, "largest: no values fails");

    auto rows = parse_table("1 2\n\n3 4\n", "text", 2);
    check(rows.size() == 2 && rows[1][1] == 4, "table: rows and blank lines");
    throws([] { parse_table("1 2\n3\n", "text", 2); }, "table: a short row fails");
    throws([] { parse_table("1 2 3\n", "text", 2); }, "table: a long row fails");
    throws([] { parse_table("1 O.5\n", "text", 2); }, "table: a garbled number fails");
    throws([] { parse_table("\n", "text", 2); }, "table: no rows fails");
}

std::string table(double step, int swap_code = -1)
{
    std::string text;
    for (int code = 0; code <= 31; ++code)
        for (double v : {0.2, 0.35, 0.5, 0.7}) {
            int used = code == swap_code ? code + 1 : code == swap_code + 1 && swap_code >= 0 ? code - 1 : code;
            double f = 8.0e9 / (1 + step * used) * (1 + 0.6 * (v - 0.35));
            text += std::to_string(code) + " " + std::to_string(v) + " " + std::to_string(f) + "\n";
        }
    return text;
}

void test_bands()
{
    auto points = parse_bands(table(0.085), "table");
    Bands b = bands(points, 0.7);
    near(b.f0_half_ghz, 8.0, 1e-6, "bands: code 0 at VDD/2");
    near(b.f31_half_ghz, 8.0 / (1 + 0.085 * 31), 1e-6, "bands: code 31 at VDD/2");
    near(b.f0_top_ghz, 8.0 * (1 + 0.6 * 0.35), 1e-6, "bands: code 0 at VDD");
    near(b.high_edge_ghz, 8.0 * 1.09, 1e-6, "bands: high edge at 0.5 V");
    near(b.low_edge_ghz, 8.0 / (1 + 0.085 * 31) * 0.91, 1e-6, "bands: low edge at 0.2 V");
    check(b.monotonic_violations == 0, "bands: monotonic");

    // with f = f0 / (1 + s n) the overlap of n and n + 1 is 1 - s / 0.18 of the narrower band
    double overlap = 100 * (1.09 / (1 + 0.085 * 9) - 0.91 / (1 + 0.085 * 8)) / (0.18 / (1 + 0.085 * 9));
    bool found = false;
    for (int code = 0; code < 31; ++code) {
        double hi = 8.0 / (1 + 0.085 * code) * 1.09, lo1 = 8.0 / (1 + 0.085 * (code + 1)) * 0.91;
        double lo = 8.0 / (1 + 0.085 * code) * 0.91, hi1 = 8.0 / (1 + 0.085 * (code + 1)) * 1.09;
        if (hi >= 3 && lo <= 6 && hi1 >= 3 && lo1 <= 6) {
            double o = 100 * (hi1 - lo) / (hi1 - lo1);
            if (!found || o < overlap)
                overlap = o;
            found = true;
        }
    }
    near(b.overlap_min_pct, overlap, 1e-3, "bands: least overlap");

    Bands swapped = bands(parse_bands(table(0.085, 10), "table"), 0.7);
    check(swapped.monotonic_violations == 4, "bands: a swapped pair breaks order at every voltage");

    Bands gap = bands(parse_bands(table(0.3), "table"), 0.7);
    check(gap.low_edge_ghz > 7.0, "bands: a gap ends the contiguous set");
    check(gap.overlap_min_pct < 0, "bands: a gap is a negative overlap");

    throws([] { parse_bands("0 0.35 8e9\n1 0.35 x\n", "garbled"); }, "bands: a garbled line fails");
    throws([] { parse_bands("", "empty"); }, "bands: no data fails");
    throws([] { bands(parse_bands("0 0.2 8e9\n0 0.5 9e9\n", "short"), 0.7); }, "bands: missing codes fail");

    Pick chosen = pick(points, 0.7, 6.0e9);
    int want = 0;
    for (int code = 0; code <= 31; ++code)
        if (8.0e9 / (1 + 0.085 * code) > 6.0e9)
            want = code;
    check(chosen.code == want, "pick: highest code above the target at VDD/2");
    double f_half = 8.0e9 / (1 + 0.085 * want);
    double v_want = 0.35 + (6.0e9 / f_half - 1) / 0.6;
    near(chosen.vctrl, v_want, 1e-6, "pick: control voltage for the target");
    check(chosen.vctrl < 0.35, "pick: the loop pulls down from VDD/2");
    throws([&] { pick(points, 0.7, 9.5e9); }, "pick: a target above the bank fails");
}

void test_wave()
{
    Wave w = parse_wave("time v(a) v(b)\n0 0 1\n1e-9 0.7 0.5\n", "text");
    check(w.column("v(b)").at(1) == 0.5, "wave: columns by name");
    throws([&] { w.column("v(c)"); }, "wave: a missing column fails");
    throws([] { parse_wave("time v(a)\n0 0\n1e-9 zz\n", "text"); }, "wave: a garbled number fails");
    throws([] { parse_wave("time v(a)\n0 0\n1e-9\n", "text"); }, "wave: a short row fails");
    throws([] { parse_wave("time v(a)\n", "text"); }, "wave: no rows fails");
    throws([] { parse_wave("time v(a)\n1e-9 0\n0 0\n", "text"); }, "wave: a scale going back fails");
    throws([] { read_wave("/nonexistent/wave.txt"); }, "wave: a missing file fails");
}

}


// a clock from its rising edges' times, high for half of each period, with a level beside it
Signal clock_from(const std::vector<double>& starts)
{
    Signal s;
    double edge = 10e-12;
    s.time.push_back(0);
    s.value.push_back(0);
    for (size_t k = 0; k + 1 < starts.size(); ++k) {
        double half = 0.5 * (starts[k + 1] - starts[k]);
        for (auto [t, v] : {std::pair{starts[k], 0.0}, {starts[k] + edge, 0.7}, {starts[k] + half, 0.7},
                            {starts[k] + half + edge, 0.0}}) {
            s.time.push_back(t);
            s.value.push_back(v);
        }
    }
    s.time.push_back(starts.back() + 50e-12);
    s.value.push_back(0);
    return s;
}

// edges at a period that steps from the first to the second value after the given count
std::vector<double> stepped_edges(double first, double second, int count_first, int count_second)
{
    std::vector<double> t{1e-9};
    for (int k = 0; k < count_first + count_second; ++k)
        t.push_back(t.back() + (k < count_first ? first : second));
    return t;
}

void test_start_state()
{
    // 5 GHz, the control voltage 0.3 V with a ripple of whole clock periods, C1 at 0.31 V
    Signal ck = clock_from(stepped_edges(200e-12, 200e-12, 50, 50));
    std::vector<double> vctrl, c1;
    for (double t : ck.time) {
        vctrl.push_back(0.3 + 0.01 * std::sin(2 * M_PI * (t - 1e-9) / 200e-12));
        c1.push_back(0.31);
    }
    StartState s = start_state(ck.time, ck.value, vctrl, c1, {0.5e-9, 21e-9}, 5e9);
    near(s.frequency, 5e9, 5e3, "start: frequency");
    near(s.first_half, 5e9, 5e3, "start: first half");
    near(s.second_half, 5e9, 5e3, "start: second half");
    near(s.ring_vctrl, 0.3, 2e-4, "start: ripple of whole periods averages out");
    near(s.vctrl, 0.3, 2e-4, "start: control voltage at the step");
    near(s.c1, 0.31, 1e-9, "start: C1");
    near(s.uncertainty_ppm, 0, 1, "start: a steady ring has no uncertainty");

    // the second half 100 ppm slower, then 100 ppm faster, with the control voltage still: both read 100 ppm
    Signal slower = clock_from(stepped_edges(200e-12, 200.02e-12, 50, 50));
    Signal faster = clock_from(stepped_edges(200.02e-12, 200e-12, 50, 50));
    std::vector<double> flat_slow(slower.time.size(), 0.3), flat_fast(faster.time.size(), 0.3);
    StartState a = start_state(slower.time, slower.value, flat_slow, flat_slow, {0.5e-9, 21e-9}, 5e9);
    StartState b = start_state(faster.time, faster.value, flat_fast, flat_fast, {0.5e-9, 21e-9}, 5e9);
    near(a.uncertainty_ppm, 100, 5, "start: a slower second half reads its drift");
    near(b.uncertainty_ppm, 100, 5, "start: a faster second half reads its drift");
    check(a.second_half < a.first_half && b.second_half > b.first_half, "start: halves in time order");

    // the same slowing with the control voltage 20 uV lower in the second half, at 25 GHz/V, is explained
    // by it; at the opposite sign of gain it doubles
    std::vector<double> stepping;
    for (double t : slower.time)
        stepping.push_back(t < 11e-9 ? 0.3 : 0.29998);
    StartState explained = start_state(slower.time, slower.value, stepping, stepping, {0.5e-9, 21e-9}, 25e9);
    StartState doubled = start_state(slower.time, slower.value, stepping, stepping, {0.5e-9, 21e-9}, -25e9);
    near(explained.uncertainty_ppm, 0, 10, "start: a drift that the control voltage explains");
    near(doubled.uncertainty_ppm, 200, 10, "start: a drift against the gain's sign");
    near(explained.vctrl, 0.29998, 1e-9, "start: control voltage over the last periods");
    near(explained.ring_vctrl, 0.29999, 1e-6, "start: control voltage over the window");

    throws([&] { start_state(ck.time, ck.value, vctrl, c1, {0.5e-9, 4e-9}, 5e9); },
           "start: a window of fewer than twenty periods fails");
}

int main()
{
    test_wave();
    test_edges();
    test_counts_and_pulses();
    test_average_and_flatness();
    test_harmonic();
    test_phase();
    test_phase_from_count();
    test_correction();
    test_cycle_charges();
    test_ramp_capacitance();
    test_slopes();
    test_side_gains();
    test_settle_and_largest();
    test_bands();
    test_start_state();
    return summary();
}
