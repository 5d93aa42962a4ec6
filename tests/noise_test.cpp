#include "check.hpp"
#include "fit.hpp"
#include "linear.hpp"
#include "noise.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>

using namespace vesband;
using namespace vesband_test;

namespace {

const double pi = 3.14159265358979323846;
const double carrier = 6e9;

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

void test_integration()
{
    // L = -130 dBc/Hz flat is S_phi = 2e-13 rad^2/Hz; over 1 to 125 MHz at 6 GHz that is 0.1321 ps
    near(ssb_dbc(2e-13), -130.0, 1e-9, "S_phi of 2e-13 is -130 dBc/Hz");
    auto hz = offsets(1e6, 125e6, 501);
    std::vector<double> flat(hz.size(), 2e-13);
    double want = std::sqrt(2e-13 * 124e6) / (2 * pi * carrier);
    double got = integrated_jitter(hz, flat, carrier, 1e6, 125e6);
    near(got / want, 1.0, 0.002, "white floor integrates to its closed form");
    near(want * 1e12, 0.13214, 2e-4, "white floor jitter in ps");

    // the usual slips land far outside that tolerance
    std::vector<double> single(hz.size(), 1e-13);
    check(std::fabs(integrated_jitter(hz, single, carrier, 1e6, 125e6) / want - 1) > 0.2,
          "integrating L in place of S_phi fails");
    check(std::fabs(got * 2 * pi / want - 1) > 0.2, "cycles in place of radians fails");

    // S_phi = A / f^2 integrates to A (1/f1 - 1/f2)
    std::vector<double> falling;
    for (double f : hz)
        falling.push_back(1e3 / (f * f));
    double closed = std::sqrt(1e3 * (1 / 1e6 - 1 / 125e6)) / (2 * pi * carrier);
    near(integrated_jitter(hz, falling, carrier, 1e6, 125e6) / closed, 1.0, 0.002, "1/f^2 floor, closed form");

    // a band the spectrum does not cover cannot be integrated
    throws([&] { integrated_jitter(hz, flat, carrier, 1e5, 125e6); }, "does not cover", "short spectrum stops");
}

Spectrum flat_spectrum(double value)
{
    Spectrum s;
    s.hz = {1e5, 1e10};
    s.value = {value, value};
    return s;
}

// a table whose ring node 0 has h = H sin(2 pi x) + c0 and a flat white current, the others no ISF
NoiseTable sine_table(double amplitude, double offset, double white)
{
    NoiseTable table;
    table.corner = "test";
    table.oscillator_hz = carrier;
    for (int k = 0; k < ring_nodes; k++) {
        for (int j = 0; j < 48; j++) {
            double x = (j + 0.25) / 48;
            double h = (k == 0) ? amplitude * std::sin(2 * pi * x) + offset : 0.0;
            table.isf[k].push_back({x, h});
        }
        table.isf_linearity[k] = 0.0;
        for (int m = 0; m < 12; m++) {
            HeldNoise held;
            held.phase = m / 12.0;
            held.total = flat_spectrum(white);
            held.pull_up = flat_spectrum(0.0);
            held.pull_down = flat_spectrum(0.0);
            table.held[k].push_back(held);
        }
    }
    return table;
}

void test_ring()
{
    // white: S_phi = (f0 / f)^2 mean(h^2) S_i, with mean(h^2) = H^2 / 2 + c0^2
    double amplitude = 250.0, offset = 40.0, white = 4e-22;
    auto table = sine_table(amplitude, offset, white);
    double f = 1e7;
    double want = std::pow(carrier / f, 2) * (amplitude * amplitude / 2 + offset * offset) * white;
    near(ring_phase_noise(table, carrier, f) / want, 1.0, 0.01, "known ISF and white current, closed form");

    // flicker of the pull-down devices, constant over the cycle: (f0 / f)^2 c0^2 times the excess
    double corner = 1e-14;
    for (auto& held : table.held[0]) {
        held.total.hz.clear();
        held.total.value.clear();
        for (double hz = 1e5; hz <= 1.0001e10; hz *= std::sqrt(10.0)) {
            held.total.hz.push_back(hz);
            held.total.value.push_back(white + corner / hz);
        }
        held.pull_down = held.total;
        held.pull_up.hz = held.total.hz;
        held.pull_up.value.assign(held.total.hz.size(), 0.0);
    }
    double floor = white + corner / 1e10;
    double excess = corner / f - corner / 1e10;
    double mean_square = amplitude * amplitude / 2 + offset * offset;
    want = std::pow(carrier / f, 2) * (mean_square * floor + offset * offset * excess);
    near(ring_phase_noise(table, carrier, f) / want, 1.0, 0.01, "known ISF and flicker current, closed form");

    // the same flicker in the pull-up devices instead gives the same, and in both groups twice that
    for (auto& held : table.held[0])
        std::swap(held.pull_up, held.pull_down);
    near(ring_phase_noise(table, carrier, f) / want, 1.0, 0.01, "pull-up flicker, closed form");
    for (auto& held : table.held[0]) {
        held.pull_down = held.pull_up;
        for (auto& v : held.total.value)
            v = 2 * v - white;
    }
    double twice = std::pow(carrier / f, 2) * (mean_square * (white + 2 * corner / 1e10) + 2 * offset * offset * excess);
    near(ring_phase_noise(table, carrier, f) / twice, 1.0, 0.01, "two independent flicker groups add in power");
}

LoopPoint test_loop()
{
    LoopPoint point;
    point.pump = 10e-6;
    point.resistance = 10e3;
    point.c1 = 21e-12;
    point.c2 = 0.87e-12;
    point.gain = 3.5e9;
    point.ratio = 24;
    return point;
}

void test_transfers()
{
    auto table = sine_table(0.0, 0.0, 0.0);
    table.mirror_ibias = flat_spectrum(0.0);
    table.mirror_pbias = flat_spectrum(0.0);
    table.bias_ring = flat_spectrum(0.0);
    table.shape_ibias = flat_spectrum(1.0);
    table.shape_pbias = flat_spectrum(1.0);
    table.filter_ibias = flat_spectrum(0.0);
    table.filter_pbias = flat_spectrum(0.0);
    table.pump_alone = flat_spectrum(1e-22);
    table.pump_total = flat_spectrum(1e-22);
    table.pump_duty = 0.015;
    table.resistor_noise = 1.6e-16;
    table.reference_sigma = 100e-15;
    table.divider_sigma = 0.0;
    auto loop = test_loop();

    // well inside the loop the pump's current reaches the output as (2 pi N / Icp)^2 d S
    auto noise = phase_noise(table, loop, {1e3, 1e9});
    double want = std::pow(2 * pi * 24 / 10e-6, 2) * 0.015 * 1e-22;
    near(noise.sources[3][0] / want, 1.0, 0.01, "pump inside the loop");

    // and the resistor's voltage as (2 pi N C1 2 pi f / Icp)^2 S_v
    want = std::pow(2 * pi * 24 * 21e-12 * 2 * pi * 1e3 / 10e-6, 2) * 1.6e-16;
    near(noise.sources[5][0] / want, 1.0, 0.01, "resistor inside the loop");

    // the reference edges as (2 pi f0)^2 2 sigma^2 / fref, and nothing of them far outside
    want = std::pow(2 * pi * carrier, 2) * 2 * 100e-15 * 100e-15 / 250e6;
    near(noise.sources[6][0] / want, 1.0, 0.01, "reference inside the loop");
    check(noise.sources[6][1] < 1e-3 * want, "reference filtered far outside the loop");

    // the oscillator passes unchanged far outside the loop and is held down inside it
    auto ring = sine_table(250.0, 0.0, 4e-22);
    ring.mirror_ibias = flat_spectrum(0.0);
    ring.mirror_pbias = flat_spectrum(0.0);
    ring.bias_ring = flat_spectrum(0.0);
    ring.shape_ibias = flat_spectrum(1.0);
    ring.shape_pbias = flat_spectrum(1.0);
    ring.filter_ibias = flat_spectrum(0.0);
    ring.filter_pbias = flat_spectrum(0.0);
    ring.pump_alone = flat_spectrum(0.0);
    ring.pump_total = flat_spectrum(0.0);
    ring.pump_duty = 0.015;
    ring.resistor_noise = 1e-30;
    ring.reference_sigma = 0.0;
    ring.divider_sigma = 0.0;
    auto free = phase_noise(ring, loop, {1e3, 1e9});
    near(free.sources[0][1] / ring_phase_noise(ring, carrier, 1e9), 1.0, 0.01, "oscillator far outside the loop");
    check(free.sources[0][0] < 1e-3 * ring_phase_noise(ring, carrier, 1e3), "oscillator held inside the loop");

    // starving: S_phi = K^2 S_I / f^2, less past the mirror node's pole
    ring.mirror_ibias = flat_spectrum(1e-24);
    ring.ibias_gain = 2e14;
    near(starving_phase_noise(ring, 1e7) / (4e28 * 1e-24 / 1e14), 1.0, 1e-9, "starving current, closed form");
    ring.shape_ibias.value = {1.0, 1e-4};
    near(starving_phase_noise(ring, 1e7) / (4e28 * 1e-24 / 1e14), std::pow(10.0, -1.6), 1e-9,
         "starving current past the pole");

    // filter resistors: S_phi = (Kn^2 Sn + Kp^2 Sp) / f^2, with the gate gains' sign squared away; no
    // shape applies, and the source leaves through the same high-pass as the ring
    ring.filter_ibias = flat_spectrum(2e-18);
    ring.ibias_gate_gain = 3e9;
    near(starving_filter_phase_noise(ring, 1e7) / (9e18 * 2e-18 / 1e14), 1.0, 1e-9, "foot gate filter, closed form");
    ring.filter_pbias = flat_spectrum(1e-18);
    ring.pbias_gate_gain = -2e9;
    near(starving_filter_phase_noise(ring, 1e7) / ((9e18 * 2e-18 + 4e18 * 1e-18) / 1e14), 1.0, 1e-9,
         "head gate filter adds in power");
    auto filtered = phase_noise(ring, loop, {1e3, 1e9});
    near(filtered.sources[2][1] / starving_filter_phase_noise(ring, 1e9), 1.0, 0.01, "filter far outside the loop");
    check(filtered.sources[2][0] < 1e-3 * starving_filter_phase_noise(ring, 1e3), "filter held inside the loop");
    check(filtered.sources[1][1] == starving_phase_noise(ring, 1e9) * std::norm(1.0 / (1.0 + open_loop(loop, 1e9))),
          "filter kept out of the starving source");
}

// edges of a ring at period T with h(x) = H sin(2 pi x), and the bench's kick schedule
struct Synthetic {
    std::vector<Edge> reference;
    std::vector<Edge> kicked;
    std::vector<Kick> kicks;
};

Synthetic synthetic(double amplitude, const std::vector<double>& repeat_scale)
{
    const double period = 1.0 / carrier, charge = 1.5e-15, first = 2e-9;
    Synthetic s;
    // each kick's phase counts from the edges as the earlier kicks left them
    std::vector<double> sensitivity;
    double moved = 0.0;
    for (int k = 0; k < 24 + static_cast<int>(repeat_scale.size()); k++) {
        int j = (k < 24) ? k : 6 + 12 * (k - 24);
        double scale = (k < 24) ? 1.0 : 2.0;
        double time = first + k * 3 * period + ((k >= 24) ? period : 0.0) + (j + 0.3) / 24 * period;
        s.kicks.push_back({time, scale * charge});
        double x = (time - 1e-9 - moved) / period;
        x -= std::floor(x);
        double h = amplitude * std::sin(2 * pi * x) * ((k < 24) ? 1.0 : repeat_scale[k - 24]);
        sensitivity.push_back(h * scale * charge);
        moved += sensitivity.back();
    }
    for (int n = 0; n < 2 * 130; n++) {
        double t = 1e-9 + n * period / 2;
        moved = 0.0;
        for (size_t k = 0; k < s.kicks.size(); k++)
            if (s.kicks[k].time + 0.5 * period < t)
                moved += sensitivity[k];
        s.reference.push_back({t, n % 2 == 0});
        s.kicked.push_back({t + moved, n % 2 == 0});
    }
    return s;
}

void test_isf()
{
    double amplitude = 270.0;
    auto s = synthetic(amplitude, {1.0, 1.0});
    auto result = isf_from_edges(s.reference, s.kicked, s.kicks);
    check(result.points.size() == 24, "24 first kicks");
    double worst = 0.0;
    for (const auto& p : result.points)
        worst = std::max(worst, std::fabs(p.sensitivity - amplitude * std::sin(2 * pi * p.phase)));
    if (worst > 0.5)
        std::printf("  isf: largest error %.4g s/C\n", worst);
    check(worst < 0.5, "ISF from edges, sign and size");
    near(result.points[0].phase, 0.3 / 24, 1e-6, "kick phase from the last rising edge");
    near(result.linearity, 0.0, 0.01, "linear repeats");

    // a repeat 20% off at the peak, in either order
    for (auto scales : {std::vector<double>{1.2, 1.05}, std::vector<double>{1.05, 1.2}}) {
        auto off = synthetic(amplitude, scales);
        auto bad = isf_from_edges(off.reference, off.kicked, off.kicks);
        near(bad.linearity, 0.2, 0.01, "worst repeat, " + std::to_string(scales[0]) + " first");
    }

    auto short_run = s;
    short_run.kicked.pop_back();
    throws([&] { isf_from_edges(short_run.reference, short_run.kicked, short_run.kicks); }, "edges",
           "edge counts must agree");
    auto swapped = s;
    swapped.kicked[10].rising = !swapped.kicked[10].rising;
    throws([&] { isf_from_edges(swapped.reference, swapped.kicked, swapped.kicks); }, "does not pair",
           "edge kinds must agree");
}

std::string write(const std::string& name, const std::string& text)
{
    auto path = (std::filesystem::temp_directory_path() / name).string();
    std::ofstream(path) << text;
    return path;
}

// a table with every entry, from which the garbled ones below are cut
std::string whole_table()
{
    std::string text = "corner tt\noscillator_hz 6e9\nband 5\npump_code 1\nvctrl 0.3\n";
    for (int k = 0; k < 3; k++) {
        for (int j = 0; j < 12; j++)
            text += "isf " + std::to_string(k) + " " + std::to_string(j / 12.0) + " 100\n";
        text += "isf_linearity " + std::to_string(k) + " 0.01\n";
        for (int m = 0; m < 4; m++)
            for (const char* hz : {"1e6", "1e10"})
                text += "ring " + std::to_string(k) + " " + std::to_string(m / 4.0) + " " + hz + " 4e-22 1e-22 2e-22\n";
    }
    text += "mirror ibias 1e6 1e-24\nmirror ibias 1e10 1e-26\nmirror pbias 1e6 1e-24\nmirror pbias 1e10 1e-26\n";
    text += "starving_shape ibias 1e6 1\nstarving_shape ibias 1e10 0.01\n";
    text += "starving_shape pbias 1e6 1\nstarving_shape pbias 1e10 0.01\n";
    text += "ibias_gain 2e14\npbias_gain 1e14\nbias_ring 1e6 1e-24\nbias_ring 1e10 1e-26\n";
    text += "filter ibias 1e4 4e-16\nfilter ibias 1e10 1e-28\nfilter pbias 1e4 1e-16\nfilter pbias 1e10 1e-28\n";
    text += "ibias_gate_gain 4e9\npbias_gate_gain -3e9\n";
    text += "pump 1e6 2e-22 1e-22\npump 1e10 2e-23 1e-23\npump_duty 0.015\nresistor_noise 1.6e-16\n";
    text += "reference_sigma 5e-14\ndivider_sigma 1e-13\n";
    return text;
}

void test_table()
{
    auto table = read_noise(write("vesband_noise_whole.txt", whole_table()));
    check(table.band == 5 && table.pump_code == 1, "table band and pump code");
    check(table.held[2].size() == 4 && table.held[2][3].total.hz.size() == 2, "table held phases");
    near(table.pump_alone.at(1e8), 1e-22 * std::pow(0.1, 0.5), 1e-30, "spectrum log-log between points");

    throws([] { read_noise("/nonexistent/noise.txt"); }, "cannot open", "missing noise table stops");
    std::string text = whole_table();
    auto cut = [&](const std::string& line) {
        std::string copy = text;
        copy.erase(copy.find(line), line.size());
        return copy;
    };
    throws([&] { read_noise(write("vesband_noise_a.txt", cut("pump_duty 0.015\n"))); }, "lacks pump_duty",
           "table without the pump's duty stops");
    throws([&] { read_noise(write("vesband_noise_b.txt", text + "resistor_noise 1.6e-16x\n")); }, "not a number",
           "garbled number stops");
    check(table.ibias_gate_gain == 4e9 && table.pbias_gate_gain == -3e9, "table gate gains");
    near(table.filter_ibias.at(1e4), 4e-16, 1e-30, "table filter spectrum");
    throws([&] { read_noise(write("vesband_noise_f.txt", cut("filter pbias 1e4 1e-16\nfilter pbias 1e10 1e-28\n"))); },
           "lacks the filter pbias", "table without the head gate filter stops");
    throws([&] { read_noise(write("vesband_noise_g.txt", cut("ibias_gate_gain 4e9\n"))); }, "lacks ibias_gate_gain",
           "table without the foot gate gain stops");
    throws([&] { read_noise(write("vesband_noise_h.txt", text + "filter nbias 1e5 1e-16\n")); }, "ibias or pbias",
           "filter on an unknown node stops");
    throws([&] { read_noise(write("vesband_noise_i.txt", text + "filter ibias 1e3 1e-16\n")); }, "must rise",
           "filter frequencies out of order stop");
    throws([&] { read_noise(write("vesband_noise_c.txt", text + "jitter 3\n")); }, "unknown entry",
           "unknown entry stops");
    throws([&] { read_noise(write("vesband_noise_d.txt", text + "ring 0 0.9 1e6 1e-22\n")); }, "needs 6 values",
           "short ring line stops");
    throws([&] { read_noise(write("vesband_noise_e.txt", "corner tt\n")); }, "lacks", "near-empty table stops");
    throws([&] { read_edges("/nonexistent/edges.txt"); }, "cannot open", "missing edge file stops");
    throws([&] { read_edges(write("vesband_edges.txt", "1e-9 1\n2e-9 rising\n")); }, "rising", "garbled edge line stops");
}

}

int main()
{
    test_integration();
    test_ring();
    test_transfers();
    test_isf();
    test_table();
    return summary();
}
