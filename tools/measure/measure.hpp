#pragma once

#include "wave.hpp"

#include <optional>
#include <vector>

namespace vesband {

struct Window {
    double from = -1e300;
    double to = 1e300;
};

enum class Edge { rising, falling };

// threshold crossings with a hysteresis band of a tenth of the swing
std::vector<double> edges(const std::vector<double>& time, const std::vector<double>& value, Edge edge,
                          std::optional<double> level = std::nullopt, Window window = {});

double frequency(const std::vector<double>& rising);
double duty_percent(const std::vector<double>& rising, const std::vector<double>& falling);
std::vector<int> counts(const std::vector<double>& clock_rising, const std::vector<double>& out_rising);
std::vector<double> pulse_widths(const std::vector<double>& rising, const std::vector<double>& falling);
double delay(const std::vector<double>& from_edges, const std::vector<double>& to_edges, double after);
double average(const std::vector<double>& time, const std::vector<double>& value, Window window);
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

// The loop's state before the detector's enable, from a window in which the ring runs free: its frequency
// over the window's whole periods and over each half of them, the control voltage over the same periods
// (the voltage that frequency belongs to) and over each half, the control voltage and C1 over the last
// ten periods (the state at the step), and the start's uncertainty in ppm, the change of frequency from
// the first half to the second that the control voltage's own change, at the given gain, leaves
// unexplained.
struct StartState {
    double frequency = 0;
    double first_half = 0;
    double second_half = 0;
    double ring_vctrl = 0;
    double first_vctrl = 0;
    double second_vctrl = 0;
    double vctrl = 0;
    double c1 = 0;
    double uncertainty_ppm = 0;
};
StartState start_state(const std::vector<double>& time, const std::vector<double>& ck,
                       const std::vector<double>& vctrl, const std::vector<double>& c1, Window window,
                       double gain);
// amplitude of the component at the given frequency over a window of whole periods
double harmonic_amplitude(const std::vector<double>& time, const std::vector<double>& value, double frequency,
                          Window window);
// largest |a - share * b| over the window, the samples and both window ends
double largest_distance(const std::vector<double>& time, const std::vector<double>& a, const std::vector<double>& b,
                        double share, Window window);
double flatness_percent(const std::vector<double>& x, const std::vector<double>& y, double from, double to,
                        double at);

struct Phase {
    double wander_ps;
    double mean_ps;
    double frequency_error_ppm;
    int count_errors;
};

// reference-to-divider phase over the last cycles, and the oscillator against ratio times the reference
Phase phase(const std::vector<double>& ref_rising, const std::vector<double>& div_rising,
            const std::vector<double>& osc_rising, int cycles, int ratio);

// the same from the oscillator's phase in cycles (a count that rises by one each oscillator cycle)
// instead of its edges
Phase phase_from_count(const std::vector<double>& ref_rising, const std::vector<double>& div_rising,
                       const std::vector<double>& time, const std::vector<double>& count, int cycles, int ratio);

struct Correction {
    int checked;
    int sign_errors;
};

// for each reference cycle, the change of the filter's charge against the phase error at its start:
// a late divider needs a rise when the oscillator speeds up with the control voltage (gain_sign +1).
// The change over the cycle before the first edge, when the detector is still idle, is the deck's own
// drift, and is taken off every cycle's change.
Correction correction(const std::vector<double>& ref_rising, const std::vector<double>& div_rising,
                      const std::vector<double>& time, const std::vector<double>& charge, int gain_sign,
                      double min_error);

struct CycleCharge {
    double edge;
    double charge_fc;
    double offset_mv;
};

// charge of a current over each reference cycle, its window opening a fixed time before each edge,
// and the difference of two voltages sampled a fixed time before each edge
std::vector<CycleCharge> cycle_charges(const std::vector<double>& time, const std::vector<double>& current,
                                       const std::vector<double>& plus, const std::vector<double>& minus,
                                       double first_edge, double period, int count, double open_before,
                                       double quiet_before);

struct SideGains {
    double up_a;
    double dn_a;
};

// least-squares slope of charge per cycle (fC) against phase error (ps) on each side, the zero-error
// point in both fits, as amperes; each side needs two points besides zero
SideGains side_gains(const std::vector<std::pair<double, double>>& points);

struct Slopes {
    double min_ratio;
    double max_ratio;
    int nonmonotonic_steps;
    double static_phase_error_ps;
};

// charge per cycle (fC) against phase error (ps), one point at zero among them: the slope between
// neighbouring points over the side's current (uA), and the zero-error charge as a phase error
Slopes slopes(std::vector<std::pair<double, double>> points, double up_ua, double dn_ua);

// the first index from which every value stays within the tolerance of the last one
size_t settled_from(const std::vector<double>& values, double tolerance);

double largest_magnitude(const std::vector<double>& values);

// capacitance on a node driven by a source whose voltage ramps at the given slope in the second window
// and holds in the first: the change of the source's current, each mean over whole clock periods
double ramp_capacitance(const std::vector<double>& time, const std::vector<double>& current,
                        const std::vector<double>& clock_rising, Window still, Window moving, double slope);

// whitespace-separated numbers, exactly the given count a line; blank lines are skipped
std::vector<std::vector<double>> parse_table(const std::string& text, const std::string& origin, size_t columns);

struct BandPoint {
    int code;
    double vctrl;
    double freq;
};

struct Bands {
    double low_edge_ghz;
    double high_edge_ghz;
    double overlap_min_pct;
    double f0_half_ghz;
    double f31_half_ghz;
    double f0_top_ghz;
    int monotonic_violations;
};

std::vector<BandPoint> parse_bands(const std::string& text, const std::string& origin);
Bands bands(const std::vector<BandPoint>& points, double vdd, double window_low = 0.2,
            double window_high = 0.5, double target_low = 3.0e9, double target_high = 6.0e9);

struct Pick {
    int code;
    double vctrl;
};

// the band a search at VDD/2 would pick, and the control voltage that gives the target in it
Pick pick(const std::vector<BandPoint>& points, double vdd, double target);

}
