#include "measure.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>

using namespace vesband;

namespace {

const char* usage =
    "usage: vmeas COMMAND FILE [SIGNAL ...] [options]\n"
    "  freq FILE SIG            Hz over whole periods\n"
    "  duty FILE SIG            high time in % over whole periods\n"
    "  edges FILE SIG           edge times, one a line (--falling)\n"
    "  count FILE CLOCK OUT     clock rising edges in each output period, one a line\n"
    "  pulse FILE SIG           high pulse widths in s, one a line\n"
    "  delay FILE A B           first A edge from --from to the next B edge, s (--from-falling, --to-falling)\n"
    "  average FILE SIG         time average over --from .. --to\n"
    "  start FILE CK VCTRL C1   --gain HZ/V: the ring's frequency over --from .. --to and its halves, VCTRL\n"
    "                           over the same periods, VCTRL and C1 over the last ten, and the halves'\n"
    "                           change of frequency that VCTRL's change at the gain leaves, in ppm\n"
    "  harmonic FILE SIG        amplitude at --at HZ over --from .. --to, whole periods\n"
    "  distance FILE A B        largest |A - --share * B| over --from .. --to\n"
    "  power FILE CURRENT       mean of -current * --vdd over --from .. --to, W\n"
    "  phase FILE REF DIV OSC   --cycles N --ratio N: wander, mean phase, frequency error, count errors\n"
    "                           (--osc-count: OSC is the oscillator's phase in cycles, not its clock)\n"
    "  correction FILE REF DIV Q  --gain-sign S --min-error S: reference cycles checked, wrong-sign charge steps\n"
    "  cycles FILE I A B        --first T --period S --count N --open S --quiet S: per reference cycle the\n"
    "                           edge, the charge of I in fC and A - B in mV\n"
    "  capacitance FILE I CK    --from A --to B --at C --until D --slope V/S: ramp load, still A..B, moving C..D\n"
    "  slopes TABLE             --up UA --dn UA: slope figures from 'error_ps charge_fc' lines\n"
    "  gains TABLE              each side's least-squares slope in A from 'error_ps charge_fc' lines\n"
    "  settle TABLE             --tolerance X: first time from which 'time value' lines stay at the last value\n"
    "  largest TABLE            largest magnitude of one-number lines\n"
    "  flat FILE SIG            largest |y / y(--at) - 1| in % over the scale from --from to --to\n"
    "  until FILE T             fails unless the data reach time T\n"
    "  bands TABLE              --vdd V: band figures from 'code vctrl freq' lines\n"
    "  pick TABLE               --vdd V --target HZ: the code a search picks and the control voltage\n"
    "options: --from S --to S --level V --falling --vdd V --cycles N --ratio N --at X --target HZ\n"
    "         --gain-sign S --min-error S --first T --period S --count N --open S --quiet S --up UA --dn UA\n"
    "         --tolerance X --until S --slope X --share X --gain X\n";

struct Options {
    std::vector<std::string> words;
    std::map<std::string, double> values;
    std::map<std::string, bool> flags;

    double value(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            throw MeasureError("missing option --" + name);
        return found->second;
    }
    double value(const std::string& name, double otherwise) const
    {
        auto found = values.find(name);
        return found == values.end() ? otherwise : found->second;
    }
    bool flag(const std::string& name) const { return flags.count(name) > 0; }
};

Options parse(int argc, char** argv)
{
    static const std::vector<std::string> valued = {"from", "to", "level", "vdd", "cycles", "ratio", "at", "target", "gain-sign",
                                                 "min-error", "first", "period", "count", "open", "quiet",
                                                 "up", "dn", "tolerance", "until", "slope", "share", "gain"};
    static const std::vector<std::string> flags = {"falling", "from-falling", "to-falling", "osc-count"};
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) != 0) {
            options.words.push_back(word);
            continue;
        }
        std::string name = word.substr(2);
        if (std::find(flags.begin(), flags.end(), name) != flags.end()) {
            options.flags[name] = true;
            continue;
        }
        if (std::find(valued.begin(), valued.end(), name) == valued.end() || i + 1 >= argc)
            throw MeasureError("unknown or incomplete option " + word);
        std::string text = argv[++i];
        size_t used = 0;
        double number = 0;
        try {
            number = std::stod(text, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != text.size())
            throw MeasureError("not a number for " + word + ": " + text);
        options.values[name] = number;
    }
    return options;
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

void need(const Options& options, size_t words)
{
    if (options.words.size() != words)
        throw MeasureError(std::string("wrong number of arguments\n") + usage);
}

std::vector<double> find_edges(const Wave& wave, const std::string& signal, const Options& options, bool falling,
                               bool windowed = true)
{
    std::optional<double> level;
    if (options.values.count("level"))
        level = options.value("level");
    Window window;
    if (windowed) {
        window.from = options.value("from", window.from);
        window.to = options.value("to", window.to);
    }
    return edges(wave.scale(), wave.column(signal), falling ? Edge::falling : Edge::rising, level, window);
}

void print(const char* name, double value)
{
    std::printf("%s = %.9g\n", name, value);
}

int run(const Options& options)
{
    if (options.words.empty())
        throw MeasureError(usage);
    const std::string& command = options.words[0];

    if (command == "bands" || command == "pick") {
        need(options, 2);
        auto points = parse_bands(read_text(options.words[1]), options.words[1]);
        if (command == "pick") {
            Pick chosen = pick(points, options.value("vdd"), options.value("target"));
            std::printf("code = %d\n", chosen.code);
            print("vctrl", chosen.vctrl);
            return 0;
        }
        Bands result = bands(points, options.value("vdd"));
        print("low_edge_ghz", result.low_edge_ghz);
        print("high_edge_ghz", result.high_edge_ghz);
        print("overlap_min_pct", result.overlap_min_pct);
        print("f0_half_ghz", result.f0_half_ghz);
        print("f31_half_ghz", result.f31_half_ghz);
        print("f0_top_ghz", result.f0_top_ghz);
        print("monotonic_violations", result.monotonic_violations);
        return 0;
    }

    if (command == "slopes" || command == "gains" || command == "settle" || command == "largest") {
        need(options, 2);
        std::string text = read_text(options.words[1]);
        if (command == "slopes") {
            std::vector<std::pair<double, double>> points;
            for (const auto& row : parse_table(text, options.words[1], 2))
                points.emplace_back(row[0], row[1]);
            Slopes result = slopes(points, options.value("up"), options.value("dn"));
            print("slope_min_ratio", result.min_ratio);
            print("slope_max_ratio", result.max_ratio);
            print("nonmonotonic_steps", result.nonmonotonic_steps);
            print("static_phase_error_ps", result.static_phase_error_ps);
        } else if (command == "gains") {
            std::vector<std::pair<double, double>> points;
            for (const auto& row : parse_table(text, options.words[1], 2))
                points.emplace_back(row[0], row[1]);
            SideGains result = side_gains(points);
            print("gain_up_a", result.up_a);
            print("gain_dn_a", result.dn_a);
        } else if (command == "settle") {
            auto rows = parse_table(text, options.words[1], 2);
            std::vector<double> values;
            for (const auto& row : rows)
                values.push_back(row[1]);
            print("settle_time", rows[settled_from(values, options.value("tolerance"))][0]);
        } else {
            std::vector<double> values;
            for (const auto& row : parse_table(text, options.words[1], 1))
                values.push_back(row[0]);
            print("largest", largest_magnitude(values));
        }
        return 0;
    }

    if (options.words.size() < 2)
        throw MeasureError(usage);
    Wave wave = read_wave(options.words[1]);

    if (command == "until") {
        need(options, 3);
        double stop = std::stod(options.words[2]);
        if (wave.scale().back() < stop * (1 - 1e-9))
            throw MeasureError("the run stopped at " + std::to_string(wave.scale().back()) + " s, short of " +
                               options.words[2]);
        return 0;
    }
    if (command == "start") {
        need(options, 5);
        Window window{options.value("from"), options.value("to")};
        StartState s = start_state(wave.scale(), wave.column(options.words[2]), wave.column(options.words[3]),
                                   wave.column(options.words[4]), window, options.value("gain"));
        print("start_frequency_hz", s.frequency);
        print("start_first_half_hz", s.first_half);
        print("start_second_half_hz", s.second_half);
        print("start_ring_vctrl_v", s.ring_vctrl);
        print("start_first_vctrl_v", s.first_vctrl);
        print("start_second_vctrl_v", s.second_vctrl);
        print("start_vctrl_v", s.vctrl);
        print("start_c1_v", s.c1);
        print("start_uncertainty_ppm", s.uncertainty_ppm);
        return 0;
    }
    if (command == "freq") {
        need(options, 3);
        print("freq", frequency(find_edges(wave, options.words[2], options, false)));
        return 0;
    }
    if (command == "duty") {
        need(options, 3);
        print("duty", duty_percent(find_edges(wave, options.words[2], options, false),
                                   find_edges(wave, options.words[2], options, true)));
        return 0;
    }
    if (command == "edges") {
        need(options, 3);
        for (double t : find_edges(wave, options.words[2], options, options.flag("falling")))
            std::printf("%.12g\n", t);
        return 0;
    }
    if (command == "count") {
        need(options, 4);
        for (int n : counts(find_edges(wave, options.words[2], options, false),
                            find_edges(wave, options.words[3], options, false)))
            std::printf("%d\n", n);
        return 0;
    }
    if (command == "pulse") {
        need(options, 3);
        for (double w : pulse_widths(find_edges(wave, options.words[2], options, false),
                                     find_edges(wave, options.words[2], options, true)))
            std::printf("%.12g\n", w);
        return 0;
    }
    if (command == "delay") {
        need(options, 4);
        auto from = find_edges(wave, options.words[2], options, options.flag("from-falling"), false);
        auto to = find_edges(wave, options.words[3], options, options.flag("to-falling"), false);
        print("delay", delay(from, to, options.value("from", -1e300)));
        return 0;
    }
    if (command == "average" || command == "power") {
        need(options, 3);
        Window window{options.value("from"), options.value("to")};
        double mean = average(wave.scale(), wave.column(options.words[2]), window);
        if (command == "power")
            print("power", -mean * options.value("vdd"));
        else
            print("average", mean);
        return 0;
    }
    if (command == "harmonic") {
        need(options, 3);
        Window window{options.value("from"), options.value("to")};
        print("harmonic", harmonic_amplitude(wave.scale(), wave.column(options.words[2]), options.value("at"), window));
        return 0;
    }
    if (command == "distance") {
        need(options, 4);
        Window window{options.value("from"), options.value("to")};
        print("distance", largest_distance(wave.scale(), wave.column(options.words[2]), wave.column(options.words[3]),
                                           options.value("share", 1.0), window));
        return 0;
    }
    if (command == "flat") {
        need(options, 3);
        print("flatness", flatness_percent(wave.scale(), wave.column(options.words[2]), options.value("from"),
                                           options.value("to"), options.value("at")));
        return 0;
    }
    if (command == "phase") {
        need(options, 5);
        auto ref = find_edges(wave, options.words[2], options, false);
        auto div = find_edges(wave, options.words[3], options, false);
        int cycles = static_cast<int>(options.value("cycles"));
        int ratio = static_cast<int>(options.value("ratio"));
        Phase result = options.flag("osc-count")
                           ? phase_from_count(ref, div, wave.scale(), wave.column(options.words[4]), cycles, ratio)
                           : phase(ref, div, find_edges(wave, options.words[4], options, false), cycles, ratio);
        print("phase_wander_ps", result.wander_ps);
        print("phase_mean_ps", result.mean_ps);
        print("frequency_error_ppm", result.frequency_error_ppm);
        print("count_errors", result.count_errors);
        return 0;
    }
    if (command == "capacitance") {
        need(options, 4);
        Window still{options.value("from"), options.value("to")};
        Window moving{options.value("at"), options.value("until")};
        print("capacitance", ramp_capacitance(wave.scale(), wave.column(options.words[2]),
                                              find_edges(wave, options.words[3], options, false, false), still,
                                              moving, options.value("slope")));
        return 0;
    }
    if (command == "cycles") {
        need(options, 5);
        for (const auto& cycle : cycle_charges(wave.scale(), wave.column(options.words[2]),
                                               wave.column(options.words[3]), wave.column(options.words[4]),
                                               options.value("first"), options.value("period"),
                                               static_cast<int>(options.value("count")), options.value("open"),
                                               options.value("quiet")))
            std::printf("%.12g %.6f %.4f\n", cycle.edge, cycle.charge_fc, cycle.offset_mv);
        return 0;
    }
    if (command == "correction") {
        need(options, 5);
        Correction result = correction(find_edges(wave, options.words[2], options, false),
                                       find_edges(wave, options.words[3], options, false), wave.scale(),
                                       wave.column(options.words[4]),
                                       static_cast<int>(options.value("gain-sign")), options.value("min-error"));
        print("correction_checked", result.checked);
        print("correction_sign_errors", result.sign_errors);
        return 0;
    }
    throw MeasureError("unknown command " + command + "\n" + usage);
}

}

int main(int argc, char** argv)
{
    try {
        return run(parse(argc, argv));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "vmeas: %s\n", error.what());
        return 1;
    }
}
