#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace vesband {

namespace {

const double pi = 3.14159265358979323846;

double number(const std::string& text, const std::string& where)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + text + "' is not a number");
    return value;
}

int node_of(const std::string& text, const std::string& where)
{
    double value = number(text, where);
    if (value != std::floor(value) || value < 0 || value >= ring_nodes)
        throw std::runtime_error(where + ": ring node must be 0, 1 or 2, not '" + text + "'");
    return static_cast<int>(value);
}

void add_point(Spectrum& spectrum, double hz, double value, const std::string& where)
{
    if (hz <= 0 || value < 0)
        throw std::runtime_error(where + ": a spectrum needs a positive frequency and no negative density");
    if (!spectrum.hz.empty() && hz <= spectrum.hz.back())
        throw std::runtime_error(where + ": frequencies must rise");
    spectrum.hz.push_back(hz);
    spectrum.value.push_back(value);
}

void check_spectrum(const Spectrum& spectrum, const std::string& name, const std::string& where)
{
    if (spectrum.hz.size() < 2)
        throw std::runtime_error(where + " lacks the " + name + " spectrum");
}

// periodic linear interpolation over points sorted by phase in [0, 1)
double periodic(const std::vector<double>& phases, const std::vector<double>& values, double phase)
{
    size_t n = phases.size();
    phase -= std::floor(phase);
    size_t above = std::upper_bound(phases.begin(), phases.end(), phase) - phases.begin();
    size_t left = (above == 0) ? n - 1 : above - 1;
    size_t right = (above == n) ? 0 : above;
    double a = phases[left], b = phases[right];
    if (b <= a)
        b += 1.0;
    double x = (phase < a) ? phase + 1.0 : phase;
    double w = (x - a) / (b - a);
    return values[left] + w * (values[right] - values[left]);
}

struct Sorted {
    std::vector<double> phases;
    std::vector<double> values;
};

Sorted sorted_isf(const std::vector<IsfPoint>& points)
{
    std::vector<IsfPoint> copy = points;
    std::sort(copy.begin(), copy.end(), [](const IsfPoint& a, const IsfPoint& b) { return a.phase < b.phase; });
    Sorted sorted;
    for (const auto& p : copy) {
        sorted.phases.push_back(p.phase - std::floor(p.phase));
        sorted.values.push_back(p.sensitivity);
    }
    return sorted;
}

const int phase_grid = 720;

}

double Spectrum::at(double f) const
{
    if (hz.empty())
        throw std::runtime_error("empty spectrum");
    if (f <= hz.front())
        return value.front();
    if (f >= hz.back())
        return value.back();
    size_t k = std::upper_bound(hz.begin(), hz.end(), f) - hz.begin();
    double x = (std::log(f) - std::log(hz[k - 1])) / (std::log(hz[k]) - std::log(hz[k - 1]));
    if (value[k - 1] > 0 && value[k] > 0)
        return std::exp(std::log(value[k - 1]) + x * (std::log(value[k]) - std::log(value[k - 1])));
    return value[k - 1] + x * (value[k] - value[k - 1]);
}

NoiseTable read_noise(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open noise table " + path);
    NoiseTable table;
    std::map<std::string, double*> scalars = {
        {"oscillator_hz", &table.oscillator_hz}, {"vctrl", &table.vctrl},
        {"ibias_gain", &table.ibias_gain},       {"pbias_gain", &table.pbias_gain},
        {"ibias_gate_gain", &table.ibias_gate_gain}, {"pbias_gate_gain", &table.pbias_gate_gain},
        {"pump_duty", &table.pump_duty},         {"resistor_noise", &table.resistor_noise},
        {"reference_sigma", &table.reference_sigma}, {"divider_sigma", &table.divider_sigma}};
    std::map<std::string, bool> seen;
    std::string line;
    int count = 0;
    while (std::getline(in, line)) {
        count++;
        std::string where = path + " line " + std::to_string(count);
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::vector<std::string> w;
        for (std::string word; words >> word;)
            w.push_back(word);
        if (w.empty())
            continue;
        const std::string& key = w[0];
        auto need = [&](size_t n) {
            if (w.size() != n)
                throw std::runtime_error(where + ": '" + key + "' needs " + std::to_string(n - 1) + " values");
        };
        seen[key] = true;
        if (scalars.count(key)) {
            need(2);
            *scalars[key] = number(w[1], where);
        } else if (key == "corner") {
            need(2);
            table.corner = w[1];
        } else if (key == "band" || key == "pump_code") {
            need(2);
            double value = number(w[1], where);
            if (value != std::floor(value) || value < 0 || value > 31)
                throw std::runtime_error(where + ": " + key + " must be a code from 0 to 31");
            (key == "band" ? table.band : table.pump_code) = static_cast<int>(value);
        } else if (key == "isf") {
            need(4);
            table.isf[node_of(w[1], where)].push_back({number(w[2], where), number(w[3], where)});
        } else if (key == "isf_linearity") {
            need(3);
            table.isf_linearity[node_of(w[1], where)] = number(w[2], where);
        } else if (key == "ring") {
            need(7);
            auto& held = table.held[node_of(w[1], where)];
            double phase = number(w[2], where);
            if (held.empty() || held.back().phase != phase) {
                if (!held.empty() && phase < held.back().phase)
                    throw std::runtime_error(where + ": held phases must rise");
                held.push_back(HeldNoise{});
                held.back().phase = phase;
            }
            double hz = number(w[3], where);
            add_point(held.back().total, hz, number(w[4], where), where);
            add_point(held.back().pull_up, hz, number(w[5], where), where);
            add_point(held.back().pull_down, hz, number(w[6], where), where);
        } else if (key == "mirror") {
            need(4);
            if (w[1] != "ibias" && w[1] != "pbias")
                throw std::runtime_error(where + ": mirror node must be ibias or pbias");
            add_point(w[1] == "ibias" ? table.mirror_ibias : table.mirror_pbias, number(w[2], where),
                      number(w[3], where), where);
        } else if (key == "starving_shape") {
            need(4);
            if (w[1] != "ibias" && w[1] != "pbias")
                throw std::runtime_error(where + ": starving_shape node must be ibias or pbias");
            add_point(w[1] == "ibias" ? table.shape_ibias : table.shape_pbias, number(w[2], where),
                      number(w[3], where), where);
        } else if (key == "filter") {
            need(4);
            if (w[1] != "ibias" && w[1] != "pbias")
                throw std::runtime_error(where + ": filter node must be ibias or pbias");
            add_point(w[1] == "ibias" ? table.filter_ibias : table.filter_pbias, number(w[2], where),
                      number(w[3], where), where);
        } else if (key == "bias_ring") {
            need(3);
            add_point(table.bias_ring, number(w[1], where), number(w[2], where), where);
        } else if (key == "pump") {
            need(4);
            double hz = number(w[1], where);
            add_point(table.pump_total, hz, number(w[2], where), where);
            add_point(table.pump_alone, hz, number(w[3], where), where);
        } else {
            throw std::runtime_error(where + ": unknown entry '" + key + "'");
        }
    }

    std::string where = "noise table " + path;
    for (const char* key : {"corner", "oscillator_hz", "band", "pump_code", "vctrl", "ibias_gain", "pbias_gain",
                            "ibias_gate_gain", "pbias_gate_gain", "pump_duty", "resistor_noise", "reference_sigma",
                            "divider_sigma"})
        if (!seen[key])
            throw std::runtime_error(where + " lacks " + key);
    if (table.oscillator_hz <= 0)
        throw std::runtime_error(where + ": oscillator_hz must be positive");
    if (table.pump_duty <= 0 || table.pump_duty >= 1)
        throw std::runtime_error(where + ": pump_duty must lie between 0 and 1");
    if (table.resistor_noise <= 0 || table.reference_sigma < 0 || table.divider_sigma < 0)
        throw std::runtime_error(where + ": resistor noise must be positive and edge jitter not negative");
    for (int k = 0; k < ring_nodes; k++) {
        std::string node = " node " + std::to_string(k);
        if (table.isf[k].size() < 12)
            throw std::runtime_error(where + " has fewer than 12 isf points at ring" + node);
        if (table.isf_linearity[k] < 0)
            throw std::runtime_error(where + " lacks isf_linearity at ring" + node);
        if (table.held[k].size() < 4)
            throw std::runtime_error(where + " has fewer than 4 held phases at ring" + node);
        for (const auto& held : table.held[k]) {
            check_spectrum(held.total, "ring" + node, where);
            if (held.total.hz.size() != table.held[k].front().total.hz.size())
                throw std::runtime_error(where + ": the held spectra at ring" + node + " differ in length");
        }
    }
    check_spectrum(table.mirror_ibias, "mirror ibias", where);
    check_spectrum(table.mirror_pbias, "mirror pbias", where);
    check_spectrum(table.bias_ring, "bias_ring", where);
    check_spectrum(table.shape_ibias, "starving_shape ibias", where);
    check_spectrum(table.shape_pbias, "starving_shape pbias", where);
    check_spectrum(table.filter_ibias, "filter ibias", where);
    check_spectrum(table.filter_pbias, "filter pbias", where);
    check_spectrum(table.pump_total, "pump", where);
    return table;
}

std::vector<Edge> read_edges(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open edge file " + path);
    std::vector<Edge> edges;
    std::string line;
    int count = 0;
    while (std::getline(in, line)) {
        count++;
        std::istringstream words(line);
        std::string time, flag, extra;
        if (!(words >> time))
            continue;
        std::string where = path + " line " + std::to_string(count);
        if (!(words >> flag) || (words >> extra) || (flag != "0" && flag != "1"))
            throw std::runtime_error(where + ": an edge line is a time and 1 (rising) or 0 (falling)");
        double t = number(time, where);
        if (!edges.empty() && t <= edges.back().time)
            throw std::runtime_error(where + ": edge times must rise");
        edges.push_back({t, flag == "1"});
    }
    if (edges.size() < 4)
        throw std::runtime_error("edge file " + path + " has fewer than 4 edges");
    return edges;
}

std::vector<Kick> read_kicks(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot open kick file " + path);
    std::vector<Kick> kicks;
    std::string line;
    int count = 0;
    while (std::getline(in, line)) {
        count++;
        std::istringstream words(line);
        std::string time, charge, extra;
        if (!(words >> time))
            continue;
        std::string where = path + " line " + std::to_string(count);
        if (!(words >> charge) || (words >> extra))
            throw std::runtime_error(where + ": a kick line is a time and a charge");
        Kick kick{number(time, where), number(charge, where)};
        if (kick.charge == 0 || (!kicks.empty() && kick.time <= kicks.back().time))
            throw std::runtime_error(where + ": kicks need a charge and rising times");
        kicks.push_back(kick);
    }
    if (kicks.size() < 2)
        throw std::runtime_error("kick file " + path + " has fewer than 2 kicks");
    return kicks;
}

IsfResult isf_from_edges(const std::vector<Edge>& reference, const std::vector<Edge>& kicked,
                         const std::vector<Kick>& kicks)
{
    if (reference.size() != kicked.size())
        throw std::runtime_error("the kicked run has " + std::to_string(kicked.size()) + " edges and the reference " +
                                 std::to_string(reference.size()));
    if (kicks.size() < 2)
        throw std::runtime_error("the impulse sensitivity needs at least 2 kicks");

    std::vector<double> rising;
    for (const auto& e : reference)
        if (e.rising)
            rising.push_back(e.time);
    if (rising.size() < 2)
        throw std::runtime_error("the reference run has fewer than 2 rising edges");
    double period = (rising.back() - rising.front()) / (rising.size() - 1);

    for (size_t k = 0; k < reference.size(); k++)
        if (reference[k].rising != kicked[k].rising || std::fabs(kicked[k].time - reference[k].time) > period / 4)
            throw std::runtime_error("edge " + std::to_string(k) + " of the kicked run does not pair with the reference");

    auto shift = [&](double from, double to, const std::string& what) {
        double sum = 0.0;
        int n = 0;
        for (size_t k = 0; k < reference.size(); k++)
            if (reference[k].time >= from && reference[k].time <= to) {
                sum += kicked[k].time - reference[k].time;
                n++;
            }
        if (n < 2)
            throw std::runtime_error("fewer than 2 edges " + what);
        return sum / n;
    };

    double before = shift(kicks[0].time - 2 * period, kicks[0].time - 0.1 * period, "before the first kick");
    double first_charge = kicks[0].charge;
    std::vector<IsfPoint> firsts, repeats;
    for (size_t k = 0; k < kicks.size(); k++) {
        double next = (k + 1 < kicks.size()) ? kicks[k + 1].time : 2 * kicks[k].time - kicks[k - 1].time;
        if (next - kicks[k].time < 2 * period)
            throw std::runtime_error("kick " + std::to_string(k) + " is less than two periods from the next");
        double after = shift(kicks[k].time + 1.2 * period, next - 0.1 * period, "after kick " + std::to_string(k));

        double last_rise = -1.0;
        for (const auto& e : kicked)
            if (e.rising && e.time <= kicks[k].time)
                last_rise = e.time;
        if (last_rise < 0)
            throw std::runtime_error("no rising edge before kick " + std::to_string(k));
        double phase = (kicks[k].time - last_rise) / period;
        phase -= std::floor(phase);

        IsfPoint point{phase, (after - before) / kicks[k].charge};
        if (std::fabs(kicks[k].charge - first_charge) <= 1e-3 * std::fabs(first_charge))
            firsts.push_back(point);
        else
            repeats.push_back(point);
        before = after;
    }

    IsfResult result;
    result.points = firsts;
    double largest = 0.0;
    for (const auto& p : firsts)
        largest = std::max(largest, std::fabs(p.sensitivity));
    if (largest == 0.0)
        throw std::runtime_error("no kick moved the edges");
    auto sorted = sorted_isf(firsts);
    for (const auto& p : repeats) {
        double want = periodic(sorted.phases, sorted.values, p.phase);
        result.linearity = std::max(result.linearity, std::fabs(p.sensitivity - want) / largest);
    }
    return result;
}

// White noise at phase x adds mean(h^2 S) to the rate of the timing error; a slow (flicker) current
// of one group of devices, modulated by that group's conduction, adds (mean(h sqrt(S)))^2. The pull-up,
// pull-down and remaining devices are independent groups. The white floor is each spectrum's value at
// its highest frequency, and the flicker part is what lies above it at the offset.
double ring_phase_noise(const NoiseTable& table, double carrier_hz, double hz)
{
    double white = 0.0, flicker = 0.0;
    for (int k = 0; k < ring_nodes; k++) {
        auto isf = sorted_isf(table.isf[k]);
        const auto& held = table.held[k];
        std::vector<double> phases, floor, up, down, rest;
        for (const auto& h : held) {
            phases.push_back(h.phase - std::floor(h.phase));
            double total_floor = h.total.top();
            floor.push_back(total_floor);
            up.push_back(std::max(h.pull_up.at(hz) - h.pull_up.top(), 0.0));
            down.push_back(std::max(h.pull_down.at(hz) - h.pull_down.top(), 0.0));
            double other = h.total.at(hz) - h.pull_up.at(hz) - h.pull_down.at(hz);
            double other_floor = total_floor - h.pull_up.top() - h.pull_down.top();
            rest.push_back(std::max(other - other_floor, 0.0));
        }
        double w = 0.0, a_up = 0.0, a_down = 0.0, a_rest = 0.0;
        for (int m = 0; m < phase_grid; m++) {
            double x = (m + 0.5) / phase_grid;
            double h = periodic(isf.phases, isf.values, x);
            w += h * h * periodic(phases, floor, x);
            a_up += h * std::sqrt(periodic(phases, up, x));
            a_down += h * std::sqrt(periodic(phases, down, x));
            a_rest += h * std::sqrt(periodic(phases, rest, x));
        }
        white += w / phase_grid;
        flicker += std::pow(a_up / phase_grid, 2) + std::pow(a_down / phase_grid, 2) + std::pow(a_rest / phase_grid, 2);
    }
    double ratio = carrier_hz / hz;
    return ratio * ratio * (white + flicker);
}

// the frequency moves by gain times the current, past the mirror node's pole, and the phase is its
// integral
double starving_phase_noise(const NoiseTable& table, double hz)
{
    double ibias = (table.mirror_ibias.at(hz) + table.bias_ring.at(hz)) * table.shape_ibias.at(hz);
    double pbias = table.mirror_pbias.at(hz) * table.shape_pbias.at(hz);
    return (table.ibias_gain * table.ibias_gain * ibias + table.pbias_gain * table.pbias_gain * pbias) / (hz * hz);
}

// The filter resistors' noise is a voltage at the filtered gates, past the corner that the mirror
// currents see, so it is converted there and not at the ring's input.
double starving_filter_phase_noise(const NoiseTable& table, double hz)
{
    double ibias = table.ibias_gate_gain * table.ibias_gate_gain * table.filter_ibias.at(hz);
    double pbias = table.pbias_gate_gain * table.pbias_gate_gain * table.filter_pbias.at(hz);
    return (ibias + pbias) / (hz * hz);
}

const std::vector<std::string> noise_sources = {"ring", "starving", "starving_filter", "pump", "bias_pump",
                                                "resistor", "reference", "divider"};

// The oscillator's own noise leaves through 1 / (1 + G). The pump's current and the resistor's voltage
// reach the oscillator through the filter, and the reference and divider edges through G / (1 + G),
// with N. The pump's noise at the offset counts for its on-time share d, as gated white noise would.
// Its flicker would count for d^2 only, so this is the larger of the two; the pump's spectrum on
// .noise falls above 100 MHz, so its value at the top is no floor for it.
PhaseNoise phase_noise(const NoiseTable& table, const LoopPoint& loop, const std::vector<double>& hz)
{
    PhaseNoise result;
    result.hz = hz;
    result.sources.assign(noise_sources.size(), std::vector<double>(hz.size(), 0.0));
    result.total.assign(hz.size(), 0.0);

    double carrier = loop.ratio * loop.reference_hz;
    double d = table.pump_duty;
    double series = loop.resistance * loop.c1 * loop.c2;
    double edge = std::pow(2 * pi * carrier, 2) * 2.0 / loop.reference_hz;

    for (size_t n = 0; n < hz.size(); n++) {
        double f = hz[n];
        auto g = open_loop(loop, f);
        double high_pass = 1.0 / std::norm(1.0 + g);
        double low_pass = std::norm(g / (1.0 + g));
        double to_phase = loop.gain * loop.gain / (f * f) * high_pass;

        double alone = table.pump_alone.at(f);
        double bias = std::max(table.pump_total.at(f) - alone, 0.0);
        double impedance = std::norm(filter_impedance(loop, f));

        std::complex<double> divider(loop.c1 + loop.c2, 2 * pi * f * series);
        double resistor_share = std::norm(loop.c1 / divider);

        std::vector<double> s = {
            ring_phase_noise(table, carrier, f) * high_pass,
            starving_phase_noise(table, f) * high_pass,
            starving_filter_phase_noise(table, f) * high_pass,
            d * alone * impedance * to_phase,
            d * bias * impedance * to_phase,
            table.resistor_noise * resistor_share * to_phase,
            edge * table.reference_sigma * table.reference_sigma * low_pass,
            edge * table.divider_sigma * table.divider_sigma * low_pass,
        };
        for (size_t k = 0; k < s.size(); k++) {
            result.sources[k][n] = s[k];
            result.total[n] += s[k];
        }
    }
    return result;
}

std::vector<double> offsets(double from, double to, int points)
{
    if (from <= 0 || to <= from || points < 2)
        throw std::runtime_error("offsets need 0 < from < to and 2 points or more");
    std::vector<double> hz;
    for (int k = 0; k < points; k++)
        hz.push_back(from * std::pow(to / from, static_cast<double>(k) / (points - 1)));
    return hz;
}

double integrated_jitter(const std::vector<double>& hz, const std::vector<double>& s_phi, double carrier_hz,
                         double from, double to)
{
    if (hz.size() != s_phi.size() || hz.size() < 2)
        throw std::runtime_error("jitter needs a spectrum of two points or more");
    if (hz.front() > from * (1 + 1e-9) || hz.back() < to * (1 - 1e-9))
        throw std::runtime_error("the spectrum does not cover the integration band");
    double sum = 0.0;
    for (size_t k = 1; k < hz.size(); k++) {
        double a = std::max(hz[k - 1], from), b = std::min(hz[k], to);
        if (b <= a)
            continue;
        double step = std::log(hz[k] / hz[k - 1]);
        auto density = [&](double f) {
            double x = std::log(f / hz[k - 1]) / step;
            return (s_phi[k - 1] + x * (s_phi[k] - s_phi[k - 1])) * f;
        };
        sum += 0.5 * (density(a) + density(b)) * std::log(b / a);
    }
    return std::sqrt(sum) / (2 * pi * carrier_hz);
}

double ssb_dbc(double s_phi)
{
    return 10 * std::log10(s_phi / 2);
}

}
