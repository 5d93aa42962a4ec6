#include "Vvesband_ctrl.h"
#include "fit.hpp"
#include "linear.hpp"
#include "loop.hpp"
#include "noise.hpp"
#include "step.hpp"
#include "sweep.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

using namespace vesband;

namespace {

const char* usage =
    "usage: vesband_model COMMAND --fit FILE [options]\n"
    "  step     --error S --duration S --frequency HZ: phase error against time after a phase step from\n"
    "           lock, at the band the search picks and its table pump code (--pump-table FILE);\n"
    "           --ring-leakage A replaces the ring's dc current into vctrl, 0 for a behavioural ring;\n"
    "           --band N and --pump-code N replace the search's band and the table's code;\n"
    "           --vctrl-offset V and --c1-offset V start the filter's nodes off the locked voltage;\n"
    "           --start-vctrl V --start-c1 V --start-frequency HZ --start-ring-vctrl V start it from a\n"
    "           deck's measured state, the band's curve scaled to run at that frequency at the last voltage\n"
    "  linear   --frequency HZ: crossover, bandwidth and phase margin at the searched band's locked vctrl\n"
    "  grid     search and lock from reset at 3.0 to 6.0 GHz in 250 MHz steps, one table row each;\n"
    "           --fit may be given once per corner\n"
    "  sweep    the linear loop at every search outcome of every target from 3.0 to 6.0 GHz in 10 MHz\n"
    "           steps, one row each\n"
    "  table    the pump code of every band from the sweeps of every --fit and the end targets of every\n"
    "           --crossing FILE (a fit at a crossing of supply and temperature), as a pump table file\n"
    "  bench    grid, then the figures of the model bench: the linear loop at 3 and 6 GHz with the\n"
    "           comparator's offset as fitted and at either edge of its resolution, and the sweep;\n"
    "           --noise FILE adds the jitter estimate at 6 GHz\n"
    "  noise    --noise FILE: phase noise at 6 GHz by source in dBc/Hz against offset, and the jitter\n"
    "  isf      --node K --reference FILE --kicked FILE --kicks FILE: impulse sensitivity rows of the\n"
    "           noise table from ck edges ('time 1|0' lines) and kicks ('time charge' lines); no --fit\n";

const uint32_t ratio_address = 0x04;
const double settle_time = 2e-6;
const double lock_limit = 5e-6;
const int window_cycles = 50;

struct Options {
    std::string command;
    std::vector<std::string> fits;
    std::vector<std::string> crossings;
    std::map<std::string, double> values;
    std::string pump_table = "benches/pump_table.txt";
    std::map<std::string, std::string> files;

    double value(const std::string& name, double otherwise) const
    {
        auto found = values.find(name);
        return found == values.end() ? otherwise : found->second;
    }
};

Options parse(int argc, char** argv)
{
    if (argc < 2)
        throw std::runtime_error(usage);
    Options options;
    options.command = argv[1];
    for (int k = 2; k < argc; k++) {
        std::string word = argv[k];
        if (word.rfind("--", 0) != 0 || k + 1 >= argc)
            throw std::runtime_error("unexpected argument '" + word + "'\n" + usage);
        std::string name = word.substr(2);
        std::string text = argv[++k];
        if (name == "fit") {
            options.fits.push_back(text);
        } else if (name == "crossing") {
            options.crossings.push_back(text);
        } else if (name == "pump-table") {
            options.pump_table = text;
        } else if (name == "noise" || name == "reference" || name == "kicked" || name == "kicks") {
            options.files[name] = text;
        } else if (name == "error" || name == "duration" || name == "frequency" || name == "ring-leakage" ||
                   name == "band" || name == "pump-code" || name == "vctrl-offset" ||
                   name == "c1-offset" || name == "node" || name == "start-vctrl" || name == "start-c1" ||
                   name == "start-frequency" || name == "start-ring-vctrl") {
            char* end = nullptr;
            double number = std::strtod(text.c_str(), &end);
            if (end == text.c_str() || *end != '\0' || !std::isfinite(number))
                throw std::runtime_error("--" + name + " needs a number, not '" + text + "'");
            options.values[name] = number;
        } else {
            throw std::runtime_error("unknown option --" + name + "\n" + usage);
        }
    }
    if (options.fits.empty() && options.command != "isf")
        throw std::runtime_error("--fit FILE is needed\n" + std::string(usage));
    return options;
}

struct GridPoint {
    double target = 0.0;
    int band = 0;
    int pump_code = 0;
    bool locked = false;
    bool failed = false;
    double lock_time = 0.0;
    double vctrl = 0.0;
    double wander = 0.0;
    std::vector<double> leads;
};

// from reset: the ratio written right after the release, then run until lock and 2 us beyond
GridPoint search_and_lock(const Fit& fit, double target)
{
    GridPoint point;
    point.target = target;
    int ratio = static_cast<int>(std::lround(target / fit.reference_hz));

    ClosedLoop loop(fit);
    auto& logic = loop.ctrl();
    if (ratio != 24 && loop.apb_write(ratio_address, ratio))
        throw std::runtime_error("the logic refused ratio " + std::to_string(ratio));

    while (!logic.locked && !logic.cal_failed && loop.time() - loop.release_time() < lock_limit)
        loop.cycle();
    point.failed = logic.cal_failed;
    point.locked = logic.locked;
    point.lock_time = loop.time() - loop.release_time();
    point.band = logic.band;
    point.pump_code = logic.icp_code;
    point.leads = loop.plant().trial_leads();
    if (!point.locked)
        return point;

    int cycles = static_cast<int>(std::lround(settle_time * fit.reference_hz));
    double sum = 0.0, low = 1.0, high = -1.0;
    for (int k = 0; k < cycles; k++) {
        loop.cycle();
        if (k >= cycles - window_cycles) {
            sum += loop.vctrl();
            low = std::min(low, loop.phase_error());
            high = std::max(high, loop.phase_error());
        }
    }
    point.locked = logic.locked;
    point.vctrl = sum / window_cycles;
    point.wander = high - low;
    return point;
}

// The grid's end targets as searched and locked with the comparator's offset as fitted (given), then
// again with the comparator at either edge of its resolution, deciding every trial as that offset gives.
std::vector<std::pair<std::string, GridPoint>> end_searches(const Fit& fit, const GridPoint& low, const GridPoint& high)
{
    std::vector<std::pair<std::string, GridPoint>> ends = {{"fitted", low}, {"fitted", high}};
    for (double edge : {-1.0, 1.0}) {
        Fit shifted = fit;
        for (auto& offset : shifted.comparator_offsets)
            offset = edge * fit.comparator_resolution;
        shifted.comparator_resolution = 0.0;
        std::string name = edge < 0 ? "low edge" : "high edge";
        for (double target : {low.target, high.target})
            ends.push_back({name, search_and_lock(shifted, target)});
    }
    return ends;
}

std::vector<GridPoint> grid(const Fit& fit)
{
    std::vector<GridPoint> points;
    for (int step = 0; step <= 12; step++)
        points.push_back(search_and_lock(fit, 3.0e9 + step * 250e6));
    return points;
}

void print_grid(const Fit& fit, const std::vector<GridPoint>& points, FILE* out)
{
    for (const auto& p : points) {
        std::fprintf(out, "%6.3f  %-6s %4d %4d  ", p.target * 1e-9, fit.corner.c_str(), p.band, p.pump_code);
        if (p.locked)
            std::fprintf(out, "%7.4f %8.3f %8.2f\n", p.vctrl, p.lock_time * 1e6, p.wander * 1e12);
        else
            std::fprintf(out, "%7s %8s %8s  %s\n", "-", "-", "-", p.failed ? "calibration failed" : "no lock");
    }
}

// an option that must be a whole number
int whole(const Options& options, const std::string& name, int otherwise)
{
    double value = options.value(name, otherwise);
    if (value != std::floor(value) || std::fabs(value) > 1e6)
        throw std::runtime_error("--" + name + " needs a whole number");
    return static_cast<int>(value);
}

const char* grid_header = "# GHz   corner band pump   vctrl_V  lock_us  wander_ps\n";

int run_step(const Options& options)
{
    Fit fit = read_fit(options.fits.front());
    if (options.values.count("ring-leakage"))
        fit.set_ring_current(options.value("ring-leakage", 0.0));
    double error = options.value("error", 30e-12);
    double duration = options.value("duration", 200e-9);
    double target = options.value("frequency", 6.0e9);
    auto setup = step_setup(fit, target, read_pump_table(options.pump_table));
    if (options.values.count("band") || options.values.count("pump-code"))
        setup = step_setup(fit, target, whole(options, "band", setup.band),
                           whole(options, "pump-code", setup.pump_code));
    setup.vctrl_offset = options.value("vctrl-offset", 0.0);
    setup.c1_offset = options.value("c1-offset", 0.0);
    int measured = 0;
    for (const char* name : {"start-vctrl", "start-c1", "start-frequency", "start-ring-vctrl"})
        measured += static_cast<int>(options.values.count(name));
    if (measured == 4)
        measured_start(fit, setup, options.value("start-vctrl", 0.0), options.value("start-c1", 0.0),
                       options.value("start-frequency", 0.0), options.value("start-ring-vctrl", 0.0));
    else if (measured != 0)
        throw std::runtime_error("--start-vctrl, --start-c1, --start-frequency and --start-ring-vctrl go together");
    int edges = static_cast<int>(std::floor(duration * fit.reference_hz)) + 1;
    auto errors = model_step(fit, setup, error, edges);
    std::printf("# model, corner %s, %.4g GHz, band %d, pump code %d, vctrl %.4f V, step %.2f ps, "
                "filter offsets %.3f and %.3f mV, ring %+.1f ppm from its curve\n",
                fit.corner.c_str(), target * 1e-9, setup.band, setup.pump_code, setup.vctrl, error * 1e12,
                setup.vctrl_offset * 1e3, setup.c1_offset * 1e3, (setup.frequency_scale - 1) * 1e6);
    std::printf("# time_ns error_ps (divider minus reference, from the first compared edge)\n");
    for (int k = 0; k < edges; k++)
        std::printf("%.4f %.3f\n", k / fit.reference_hz * 1e9, errors[k] * 1e12);
    return 0;
}

int run_linear(const Options& options)
{
    Fit fit = read_fit(options.fits.front());
    double target = options.value("frequency", 6.0e9);
    auto setup = step_setup(fit, target, read_pump_table(options.pump_table));
    auto point = loop_point(fit, setup.band, setup.pump_code, setup.ratio, setup.vctrl);
    auto figures = loop_figures(point);
    std::printf("band = %d\npump_code = %d\nvctrl_v = %.4f\nkvco_ghz_per_v = %.4f\n", setup.band,
                setup.pump_code, setup.vctrl, point.gain * 1e-9);
    std::printf("crossover_mhz = %.4f\nbandwidth_mhz = %.4f\nphase_margin_deg = %.3f\n",
                figures.crossover_hz * 1e-6, figures.bandwidth_hz * 1e-6, figures.phase_margin_deg);
    return 0;
}

int run_grid(const Options& options)
{
    std::printf("%s", grid_header);
    for (const auto& path : options.fits) {
        Fit fit = read_fit(path);
        print_grid(fit, grid(fit), stdout);
    }
    return 0;
}

const double sweep_low = 3.0e9;
const double sweep_high = 6.0e9;
const double sweep_step = 10e6;

int run_sweep(const Options& options)
{
    auto table = read_pump_table(options.pump_table);
    std::printf("# GHz   corner band pump   vctrl_V  kvco_GHz/V  bandwidth_MHz  margin_deg\n");
    for (const auto& path : options.fits) {
        Fit fit = read_fit(path);
        for (const auto& p : target_sweep(fit, table, sweep_low, sweep_high, sweep_step)) {
            std::printf("%6.3f  %-6s %4d %4d  ", p.target_hz * 1e-9, fit.corner.c_str(), p.band, p.pump_code);
            if (p.locked)
                std::printf("%7.4f %10.4f %13.4f %11.3f\n", p.vctrl, fit.gain(p.band, p.vctrl) * 1e-9,
                            p.figures.bandwidth_hz * 1e-6, p.figures.phase_margin_deg);
            else
                std::printf("%7s %10s %13s %11s  no lock\n", "-", "-", "-", "-");
        }
    }
    return 0;
}

// The table's own header names its generator and fits, so that the committed file says how it was made.
int run_table(const Options& options)
{
    std::vector<Fit> fits;
    std::string corners;
    for (const auto& path : options.fits) {
        fits.push_back(read_fit(path));
        corners += (corners.empty() ? "" : ", ") + fits.back().corner;
    }
    // at a crossing, the bands that the model bench's end figures read: the logic's search at the sweep's
    // end targets with the comparator's offset as fitted and at either edge of its resolution
    TableAim aim;
    std::vector<EndOutcome> ends;
    std::string crossing_names;
    for (const auto& path : options.crossings) {
        Fit fit = read_fit(path);
        crossing_names += (crossing_names.empty() ? "" : ", ") + fit.corner;
        for (const auto& [name, p] : end_searches(fit, search_and_lock(fit, aim.low_hz), search_and_lock(fit, aim.high_hz))) {
            if (p.band < 0 || p.band >= band_count)
                throw std::runtime_error("crossing " + fit.corner + ": no band from the search with the offset " + name);
            ends.push_back({fit, p.target, p.band});
        }
    }
    auto choice = pump_table_from(fits, aim, ends);
    std::printf("# band pump_code, generated by 'vesband_model table' (make pump-table) from the model bench's fits at %s;\n"
                "# the same at every corner, each code the best over every target and search outcome of its band\n",
                corners.c_str());
    if (!ends.empty())
        std::printf("# among the codes that also hold the bands that the search picks at %.1f and %.1f GHz, with the\n"
                    "# comparator's offset as fitted and at either edge of its resolution, on the fits at the crossings\n"
                    "# %s, where a code can\n",
                    aim.low_hz * 1e-9, aim.high_hz * 1e-9, crossing_names.c_str());
    for (int band = 0; band < band_count; band++)
        std::printf("%d %d\n", band, choice.codes[band]);
    int missed = 0;
    for (int band = 0; band < band_count; band++) {
        if (choice.used[band])
            std::fprintf(stderr, "band %2d: code %2d, least margin %+.3f\n", band, choice.codes[band],
                         choice.margin[band]);
        else
            std::fprintf(stderr, "band %2d: code %2d, reached by no sweep\n", band, choice.codes[band]);
        if (choice.used[band] && choice.margin[band] < 0)
            missed++;
    }
    if (missed)
        std::fprintf(stderr, "%d bands miss the aim with their best code\n", missed);
    return 0;
}

std::string file(const Options& options, const std::string& name)
{
    auto found = options.files.find(name);
    if (found == options.files.end())
        throw std::runtime_error("--" + name + " FILE is needed\n" + std::string(usage));
    return found->second;
}

int run_isf(const Options& options)
{
    int node = whole(options, "node", -1);
    if (node < 0 || node >= ring_nodes)
        throw std::runtime_error("--node must be 0, 1 or 2");
    auto result = isf_from_edges(read_edges(file(options, "reference")), read_edges(file(options, "kicked")),
                                 read_kicks(file(options, "kicks")));
    for (const auto& p : result.points)
        std::printf("isf %d %.6f %.6e\n", node, p.phase, p.sensitivity);
    std::printf("isf_linearity %d %.6g\n", node, result.linearity);
    return 0;
}

// the loop at the table's band, pump code and control voltage, at N = 24
LoopPoint noise_loop(const Fit& fit, const NoiseTable& table)
{
    return loop_point(fit, table.band, table.pump_code, 24, table.vctrl);
}

const double jitter_from = 1e6;
const double jitter_to = 125e6;

int run_noise(const Options& options)
{
    Fit fit = read_fit(options.fits.front());
    NoiseTable table = read_noise(file(options, "noise"));
    auto loop = noise_loop(fit, table);
    auto hz = offsets(1e4, 1e9, 101);
    auto noise = phase_noise(table, loop, hz);
    std::printf("# model estimate from simulated sensitivities and device noise, corner %s, 6 GHz, band %d, "
                "pump code %d, vctrl %.4f V\n",
                fit.corner.c_str(), table.band, table.pump_code, table.vctrl);
    std::printf("# L(f) in dBc/Hz, single sideband\n# hz");
    for (const auto& name : noise_sources)
        std::printf(" %s", name.c_str());
    std::printf(" total\n");
    for (size_t n = 0; n < hz.size(); n++) {
        std::printf("%.6e", hz[n]);
        for (const auto& source : noise.sources)
            std::printf(" %.3f", ssb_dbc(source[n]));
        std::printf(" %.3f\n", ssb_dbc(noise.total[n]));
    }
    auto fine = offsets(jitter_from, jitter_to, 2001);
    auto integrated = phase_noise(table, loop, fine);
    double carrier = loop.ratio * loop.reference_hz;
    std::printf("# jitter_ps %.4f\n", integrated_jitter(fine, integrated.total, carrier, jitter_from, jitter_to) * 1e12);
    return 0;
}

// jitter at 6 GHz and each source's share; nothing is printed when the sensitivity is not linear
void print_jitter(const Fit& fit, const std::string& path)
{
    NoiseTable table = read_noise(path);
    double linearity = *std::max_element(table.isf_linearity.begin(), table.isf_linearity.end());
    std::printf("isf_linearity_pct = %.3f\n", linearity * 100);
    if (linearity > 0.1) {
        std::fprintf(stderr, "error: a kick of twice the charge moves the edges %.1f%% off twice the shift, so the "
                             "impulse sensitivity is not linear and no jitter is given\n",
                     linearity * 100);
        return;
    }
    auto loop = noise_loop(fit, table);
    auto hz = offsets(jitter_from, jitter_to, 2001);
    auto noise = phase_noise(table, loop, hz);
    double carrier = loop.ratio * loop.reference_hz;
    std::fprintf(stderr, "jitter estimate at 6 GHz from simulated sensitivities and device noise, 1 to 125 MHz, "
                         "band %d, pump code %d, vctrl %.4f V, ring at %.4f GHz in the kick runs\n",
                 table.band, table.pump_code, table.vctrl, table.oscillator_hz * 1e-9);
    std::printf("jitter_ps = %.4f\n", integrated_jitter(hz, noise.total, carrier, jitter_from, jitter_to) * 1e12);
    for (size_t k = 0; k < noise_sources.size(); k++)
        std::printf("jitter_%s_ps = %.4f\n", noise_sources[k].c_str(),
                    integrated_jitter(hz, noise.sources[k], carrier, jitter_from, jitter_to) * 1e12);
}

// The linear figures use the band, pump code and locked vctrl that the closed loop reached. An
// unlocked grid point counts as a lock time of the whole run and gives no control voltage.
int run_bench(const Options& options)
{
    Fit fit = read_fit(options.fits.front());
    auto points = grid(fit);
    std::fprintf(stderr, "%s", grid_header);
    print_grid(fit, points, stderr);

    double vctrl_low = 1e9, vctrl_high = -1e9, slowest = 0.0;
    int unlocked = 0;
    for (const auto& p : points) {
        if (!p.locked) {
            unlocked++;
            slowest = std::max(slowest, lock_limit);
            continue;
        }
        vctrl_low = std::min(vctrl_low, p.vctrl);
        vctrl_high = std::max(vctrl_high, p.vctrl);
        slowest = std::max(slowest, p.lock_time);
    }

    auto ends = end_searches(fit, points.front(), points.back());

    double bandwidth_low = 1e12, bandwidth_high = 0.0, margin_low = 1e9;
    bool linear_done = true;
    for (const auto& [name, p] : ends) {
        if (!p.locked) {
            linear_done = false;
            std::fprintf(stderr, "%.2f GHz, comparator offset %s: no lock\n", p.target * 1e-9, name.c_str());
            continue;
        }
        int ratio = static_cast<int>(std::lround(p.target / fit.reference_hz));
        auto point = loop_point(fit, p.band, p.pump_code, ratio, p.vctrl);
        auto figures = loop_figures(point);
        std::fprintf(stderr, "%.2f GHz, comparator offset %s: band %d, pump code %d, %.4f V, Kvco %.3f GHz/V, "
                             "pump gain %.2f uA, crossover %.3f MHz, bandwidth %.3f MHz, phase margin %.2f deg\n",
                     p.target * 1e-9, name.c_str(), p.band, p.pump_code, p.vctrl, point.gain * 1e-9, point.pump * 1e6,
                     figures.crossover_hz * 1e-6, figures.bandwidth_hz * 1e-6, figures.phase_margin_deg);
        bandwidth_low = std::min(bandwidth_low, figures.bandwidth_hz);
        bandwidth_high = std::max(bandwidth_high, figures.bandwidth_hz);
        margin_low = std::min(margin_low, figures.phase_margin_deg);
    }

    // margins between the parts: every target and search outcome on this corner's fit
    auto table = read_pump_table(options.pump_table);
    auto sweep = sweep_figures(target_sweep(fit, table, sweep_low, sweep_high, sweep_step));
    std::fprintf(stderr, "sweep of %d outcomes from %.1f to %.1f GHz in %.0f MHz steps: bandwidth %.3f to %.3f MHz, "
                         "phase margin from %.2f deg, vctrl %.4f to %.4f V, %d without lock\n",
                 sweep.points, sweep_low * 1e-9, sweep_high * 1e-9, sweep_step * 1e-6, sweep.bandwidth_min_hz * 1e-6,
                 sweep.bandwidth_max_hz * 1e-6, sweep.phase_margin_min_deg, sweep.vctrl_min, sweep.vctrl_max,
                 sweep.unlocked);

    if (unlocked < static_cast<int>(points.size())) {
        std::printf("vctrl_min_v = %.4f\n", vctrl_low);
        std::printf("vctrl_max_v = %.4f\n", vctrl_high);
    }
    std::printf("lock_time_us = %.4f\n", slowest * 1e6);
    std::printf("grid_unlocked = %d\n", unlocked);

    // the leads that the trials' restarts gave, near a ratio of 1, over every search of the grid
    double lead_low = 360.0, lead_high = -360.0;
    size_t trials = 0;
    for (const auto& p : points)
        for (double lead : p.leads) {
            lead_low = std::min(lead_low, lead);
            lead_high = std::max(lead_high, lead);
            trials++;
        }
    if (trials == 0)
        throw std::runtime_error("no band-search trial in the grid");
    std::printf("search_lead_min_deg = %.1f\nsearch_lead_max_deg = %.1f\n", lead_low, lead_high);
    std::printf("sweep_points = %d\nsweep_unlocked = %d\n", sweep.points, sweep.unlocked);
    std::printf("sweep_bandwidth_min_mhz = %.4f\nsweep_bandwidth_max_mhz = %.4f\n", sweep.bandwidth_min_hz * 1e-6,
                sweep.bandwidth_max_hz * 1e-6);
    std::printf("sweep_phase_margin_min_deg = %.3f\n", sweep.phase_margin_min_deg);
    std::printf("sweep_vctrl_min_v = %.4f\nsweep_vctrl_max_v = %.4f\n", sweep.vctrl_min, sweep.vctrl_max);
    if (linear_done) {
        std::printf("bandwidth_min_mhz = %.4f\n", bandwidth_low * 1e-6);
        std::printf("bandwidth_max_mhz = %.4f\n", bandwidth_high * 1e-6);
        std::printf("phase_margin_min_deg = %.3f\n", margin_low);
    } else {
        std::fprintf(stderr, "error: 3.0 or 6.0 GHz did not lock at every comparator offset, so the linear loop has "
                             "no operating point there\n");
    }
    if (options.files.count("noise"))
        print_jitter(fit, options.files.at("noise"));
    return 0;
}

}

int main(int argc, char** argv)
{
    try {
        Options options = parse(argc, argv);
        if (options.command == "step")
            return run_step(options);
        if (options.command == "linear")
            return run_linear(options);
        if (options.command == "grid")
            return run_grid(options);
        if (options.command == "sweep")
            return run_sweep(options);
        if (options.command == "table")
            return run_table(options);
        if (options.command == "bench")
            return run_bench(options);
        if (options.command == "noise")
            return run_noise(options);
        if (options.command == "isf")
            return run_isf(options);
        throw std::runtime_error("unknown command '" + options.command + "'\n" + usage);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
}
