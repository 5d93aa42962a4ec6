#pragma once

#include "linear.hpp"

#include <array>
#include <string>
#include <vector>

namespace vesband {

// Every spectrum is one-sided: current noise in A^2/Hz, voltage noise in V^2/Hz, phase noise S_phi in
// rad^2/Hz, and the single-sideband L(f) = S_phi / 2.

struct Spectrum {
    std::vector<double> hz;
    std::vector<double> value;

    // log-log between points, the end values beyond them
    double at(double f) const;
    double top() const { return value.back(); }
};

// timing shift of the ck crossings per charge into a ring node, s/C, at a phase from ck's rising edge
struct IsfPoint {
    double phase = 0.0;
    double sensitivity = 0.0;
};

// current noise into one held ring node at one phase: all devices, pull-up (nup, nhead) and
// pull-down (ndown, nfoot)
struct HeldNoise {
    double phase = 0.0;
    Spectrum total;
    Spectrum pull_up;
    Spectrum pull_down;
};

constexpr int ring_nodes = 3;

struct NoiseTable {
    std::string corner;
    double oscillator_hz = 0.0;
    int band = -1;
    int pump_code = -1;
    double vctrl = 0.0;

    std::array<std::vector<IsfPoint>, ring_nodes> isf;
    std::array<double, ring_nodes> isf_linearity = {-1.0, -1.0, -1.0};
    std::array<std::vector<HeldNoise>, ring_nodes> held;

    // the ring's starving: noise into its input and its pmos mirror node, and the frequency per current
    Spectrum mirror_ibias;
    Spectrum mirror_pbias;
    Spectrum bias_ring;
    // |Z(f) / Z(f_low)|^2 of the ring's input and pmos mirror node
    Spectrum shape_ibias;
    Spectrum shape_pbias;
    double ibias_gain = 0.0;
    double pbias_gain = 0.0;

    // the starving filters' resistor noise at the filtered foot and head gates, and the frequency per
    // gate voltage there
    Spectrum filter_ibias;
    Spectrum filter_pbias;
    double ibias_gate_gain = 0.0;
    double pbias_gate_gain = 0.0;

    // pump with both switches on, fed by the bias block and from an ideal source; on-time share
    Spectrum pump_total;
    Spectrum pump_alone;
    double pump_duty = -1.0;

    double resistor_noise = 0.0;
    double reference_sigma = -1.0;
    double divider_sigma = -1.0;
};

NoiseTable read_noise(const std::string& path);

struct Kick {
    double time = 0.0;
    double charge = 0.0;
};

struct Edge {
    double time = 0.0;
    bool rising = false;
};

struct IsfResult {
    std::vector<IsfPoint> points;
    // largest difference of a repeated kick's sensitivity from the first kick's at that phase, as a
    // share of the largest sensitivity
    double linearity = 0.0;
};

std::vector<Edge> read_edges(const std::string& path);
std::vector<Kick> read_kicks(const std::string& path);

// Kicks are in time order with at least two cycles between them; the shift after a kick is the mean
// of (kicked - reference) over the edges from 1.2 periods after it to 0.1 period before the next. A
// kick whose charge is not the first kick's is a repeat at an earlier kick's phase.
IsfResult isf_from_edges(const std::vector<Edge>& reference, const std::vector<Edge>& kicked,
                         const std::vector<Kick>& kicks);

// the free-running oscillator's S_phi from its devices, at the given carrier
double ring_phase_noise(const NoiseTable& table, double carrier_hz, double hz);

// the free-running oscillator's S_phi from its starving currents
double starving_phase_noise(const NoiseTable& table, double hz);

// the free-running oscillator's S_phi from the starving filters' resistors
double starving_filter_phase_noise(const NoiseTable& table, double hz);

extern const std::vector<std::string> noise_sources;

struct PhaseNoise {
    std::vector<double> hz;
    // S_phi at the output, one row per source in noise_sources order
    std::vector<std::vector<double>> sources;
    std::vector<double> total;
};

PhaseNoise phase_noise(const NoiseTable& table, const LoopPoint& loop, const std::vector<double>& hz);

// log-spaced offsets, so that every decade gets the same share of points
std::vector<double> offsets(double from, double to, int points);

// rms jitter in s from S_phi over from..to, trapezoids in log f
double integrated_jitter(const std::vector<double>& hz, const std::vector<double>& s_phi, double carrier_hz,
                         double from, double to);

double ssb_dbc(double s_phi);

}
