#include "fit.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

namespace vesband {

namespace {

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    size_t upper = 1;
    while (upper + 1 < x.size() && at > x[upper])
        upper++;
    size_t lower = upper - 1;
    double slope = (y[upper] - y[lower]) / (x[upper] - x[lower]);
    return y[lower] + slope * (at - x[lower]);
}

double parse_number(const std::string& word, const std::string& where)
{
    size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(word, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": '" + word + "' is not a number");
    }
    if (used != word.size() || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + word + "' is not a number");
    return value;
}

void require(bool good, const std::string& where, const std::string& what)
{
    if (!good)
        throw std::runtime_error(where + ": " + what);
}

}

double Fit::frequency(int band, double vctrl) const
{
    double v = std::clamp(vctrl, 0.0, vdd);
    return std::max(0.0, interpolate(levels, bands.at(band), v));
}

// slope over 10 mV either side, so that a breakpoint gives the mean of its two segments
double Fit::gain(int band, double vctrl) const
{
    const double half_span = 0.01;
    return (frequency(band, vctrl + half_span) - frequency(band, vctrl - half_span)) / (2 * half_span);
}

double Fit::pump_dc(int code, bool gear, bool up) const
{
    const auto& ends = up ? (gear ? pump_up_gear : pump_up) : (gear ? pump_down_gear : pump_down);
    return ends[0] + (ends[1] - ends[0]) * std::clamp(code, 0, 31) / 31.0;
}

// The loop's gain is the slope that the pfd drives, not the dc current, which differs from it by up to
// 11%. The slope is taken between the measured codes and held at the end codes' ratio to the dc current
// beyond them. In gear the dc current stands, since no slope is measured there.
double Fit::pump_current(int code, bool gear, bool up) const
{
    if (gear || slope_codes.empty())
        return pump_dc(code, gear, up);
    const auto& slope = up ? slope_up : slope_down;
    double at = std::clamp(code, 0, 31);
    if (slope_codes.size() == 1 || at <= slope_codes.front())
        return slope.front() / pump_dc(static_cast<int>(slope_codes.front()), false, up) * pump_dc(code, false, up);
    if (at >= slope_codes.back())
        return slope.back() / pump_dc(static_cast<int>(slope_codes.back()), false, up) * pump_dc(code, false, up);
    return interpolate(slope_codes, slope, at);
}

double Fit::restart_latency(int ratio) const
{
    std::vector<double> x(restart_ratios.begin(), restart_ratios.end());
    if (x.size() == 1)
        return restart_cycles[0];
    return std::round(interpolate(x, restart_cycles, ratio));
}

double Fit::preset_cycles(int preset) const
{
    if (preset < 0 || preset >= static_cast<int>(restart_preset.size()))
        throw std::runtime_error("fit: no restart cycles for preset " + std::to_string(preset));
    return restart_preset[preset];
}

// held at the end values outside the fitted leads
double Fit::comparator_offset(double lead) const
{
    if (comparator_leads.size() == 1 || lead <= comparator_leads.front())
        return comparator_offsets.front();
    if (lead >= comparator_leads.back())
        return comparator_offsets.back();
    return interpolate(comparator_leads, comparator_offsets, lead);
}

// Between the measured codes the charge is taken linearly in the code's dc current, since that sets
// the pump's devices; beyond them the end code's charge stands. Gear takes the normal gear's charge at
// the code, which is all that is measured.
double Fit::zero_charge(int code) const
{
    if (zero_charges.empty())
        throw std::runtime_error("fit: no zero-error charge");
    auto current = [this](int at) { return 0.5 * (pump_dc(at, false, true) + pump_dc(at, false, false)); };
    if (code <= zero_charges.front().code)
        return zero_charges.front().coulombs;
    if (code >= zero_charges.back().code)
        return zero_charges.back().coulombs;
    size_t upper = 1;
    while (zero_charges[upper].code < code)
        upper++;
    const auto& low = zero_charges[upper - 1];
    const auto& high = zero_charges[upper];
    double share = (current(code) - current(low.code)) / (current(high.code) - current(low.code));
    return low.coulombs + (high.coulombs - low.coulombs) * share;
}

// linear in the band between the measured bands, the end band's current beyond them
double Fit::ring_current(int band) const
{
    if (ring_currents.empty())
        throw std::runtime_error("fit: no ring current");
    if (band <= ring_currents.front().band)
        return ring_currents.front().amperes;
    if (band >= ring_currents.back().band)
        return ring_currents.back().amperes;
    size_t upper = 1;
    while (ring_currents[upper].band < band)
        upper++;
    const auto& low = ring_currents[upper - 1];
    const auto& high = ring_currents[upper];
    return low.amperes + (high.amperes - low.amperes) * (band - low.band) / (high.band - low.band);
}

void Fit::set_ring_current(double amperes)
{
    for (auto& point : ring_currents)
        point.amperes = amperes;
}

void check_fit(const Fit& fit, const std::string& where)
{
    require(fit.vdd > 0.3 && fit.vdd < 1.0, where, "vdd out of range");
    require(fit.reference_hz > 0, where, "reference_hz must be positive");
    require(fit.resistance > 0 && fit.c1 > 0 && fit.c2 > 0 && fit.varactor >= 0, where,
            "filter values must be positive");
    require(fit.hold_resistance > 0, where, "hold_resistance must be positive");
    require(std::fabs(fit.hold_error) < 0.1, where, "hold_error above 100 mV");
    require(std::fabs(fit.leakage) < 1e-6, where, "leakage above 1 uA");
    require(!fit.zero_charges.empty(), where, "at least one zero_charge point is needed");
    for (size_t k = 0; k < fit.zero_charges.size(); k++) {
        const auto& point = fit.zero_charges[k];
        require(point.code >= 0 && point.code <= 31, where, "zero_charge code must be 0 to 31");
        require(k == 0 || point.code > fit.zero_charges[k - 1].code, where, "zero_charge codes must rise");
        require(point.vctrl > 0 && point.vctrl < fit.vdd, where, "zero_charge control voltage outside the supply");
        require(std::fabs(point.coulombs) < 10e-15, where, "zero_charge above 10 fC");
    }
    require(!fit.ring_currents.empty(), where, "at least one ring_current point is needed");
    for (size_t k = 0; k < fit.ring_currents.size(); k++) {
        const auto& point = fit.ring_currents[k];
        require(point.band >= 0 && point.band < band_count, where, "ring_current band must be 0 to 31");
        require(k == 0 || point.band > fit.ring_currents[k - 1].band, where, "ring_current bands must rise");
        require(point.vctrl > 0 && point.vctrl < fit.vdd, where, "ring_current control voltage outside the supply");
        require(std::fabs(point.amperes) < 1e-6, where, "ring_current above 1 uA");
    }
    for (const auto* ends : {&fit.pump_up, &fit.pump_down, &fit.pump_up_gear, &fit.pump_down_gear})
        require((*ends)[0] > 0 && (*ends)[1] > 0 && (*ends)[0] < 1e-3 && (*ends)[1] < 1e-3, where,
                "pump currents must lie between 0 and 1 mA");
    require(fit.slope_codes.size() == fit.slope_up.size() && fit.slope_codes.size() == fit.slope_down.size(), where,
            "pump_slope needs code, up and down triples");
    for (size_t k = 0; k < fit.slope_codes.size(); k++) {
        double code = fit.slope_codes[k];
        require(code >= 0 && code <= 31 && code == std::floor(code), where, "pump_slope code must be 0 to 31");
        require(k == 0 || code > fit.slope_codes[k - 1], where, "pump_slope codes must rise");
    }
    for (size_t k = 0; k < fit.slope_codes.size(); k++) {
        double code = fit.slope_codes[k];
        for (bool up : {true, false}) {
            double ratio = (up ? fit.slope_up[k] : fit.slope_down[k]) / fit.pump_dc(static_cast<int>(code), false, up);
            require(ratio > 0.5 && ratio < 2.0, where, "pump_slope more than a factor of 2 from the dc current");
        }
    }
    require(fit.window > 0 && fit.window < 1e-9, where, "window out of range");
    require(fit.reset_width >= 0 && fit.reset_width < 1e-9, where, "reset_width out of range");
    require(fit.divider_delay >= 0 && fit.divider_delay < 1e-9, where, "divider_delay out of range");
    require(!fit.restart_ratios.empty() && fit.restart_ratios.size() == fit.restart_cycles.size(), where,
            "restart needs ratio and cycle pairs");
    for (size_t k = 0; k < fit.restart_ratios.size(); k++) {
        require(fit.restart_cycles[k] >= 1, where, "restart cycles must be at least 1");
        require(k == 0 || fit.restart_ratios[k] > fit.restart_ratios[k - 1], where,
                "restart ratios must rise");
    }
    require(!fit.restart_preset.empty() && fit.restart_preset[0] == 0, where, "restart_preset starts with 0 for preset 0");
    for (double cycles : fit.restart_preset)
        require(cycles >= 0 && cycles < 64, where, "restart_preset cycles out of range");
    require(!fit.comparator_leads.empty() && fit.comparator_leads.size() == fit.comparator_offsets.size(), where,
            "comparator needs lead and offset pairs");
    for (size_t k = 0; k < fit.comparator_leads.size(); k++) {
        require(fit.comparator_leads[k] > 0 && fit.comparator_leads[k] < 180, where, "comparator lead out of range");
        require(k == 0 || fit.comparator_leads[k] > fit.comparator_leads[k - 1], where, "comparator leads must rise");
        require(std::fabs(fit.comparator_offsets[k]) < 0.1, where, "comparator offset above 10%");
    }
    require(fit.comparator_resolution >= 0 && fit.comparator_resolution < 0.1, where,
            "comparator_resolution out of range");
    require(fit.duty_step > 0 && fit.duty_step < 0.05, where, "duty_step out of range");
    require(fit.duty_detector > 0, where, "duty_detector must be positive");
    require(fit.levels.size() >= 2, where, "at least two control levels are needed");
    for (size_t k = 1; k < fit.levels.size(); k++)
        require(fit.levels[k] > fit.levels[k - 1], where, "control levels must rise");
    for (int band = 0; band < band_count; band++) {
        require(fit.bands[band].size() == fit.levels.size(), where,
                "band " + std::to_string(band) + " needs one frequency per level");
        for (double f : fit.bands[band])
            require(f > 1e8 && f < 1e11, where, "band " + std::to_string(band) + " frequency out of range");
    }
}

Fit read_fit(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("fit file " + path + " cannot be read");

    Fit fit;
    fit.levels.clear();
    for (auto& band : fit.bands)
        band.clear();
    fit.restart_preset.clear();
    fit.comparator_leads.clear();
    fit.comparator_offsets.clear();
    fit.zero_charges.clear();
    fit.ring_currents.clear();

    const std::map<std::string, double*> scalars = {
        {"vdd", &fit.vdd},
        {"reference_hz", &fit.reference_hz},
        {"resistance", &fit.resistance},
        {"c1", &fit.c1},
        {"c2", &fit.c2},
        {"varactor", &fit.varactor},
        {"hold_resistance", &fit.hold_resistance},
        {"hold_error", &fit.hold_error},
        {"leakage", &fit.leakage},
        {"window", &fit.window},
        {"reset_width", &fit.reset_width},
        {"divider_delay", &fit.divider_delay},
        {"comparator_resolution", &fit.comparator_resolution},
        {"duty_step", &fit.duty_step},
        {"duty_detector", &fit.duty_detector},
    };
    const std::map<std::string, std::array<double, 2>*> pairs = {
        {"pump_up", &fit.pump_up},
        {"pump_down", &fit.pump_down},
        {"pump_up_gear", &fit.pump_up_gear},
        {"pump_down_gear", &fit.pump_down_gear},
    };

    std::set<std::string> seen;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        number++;
        std::string where = path + ":" + std::to_string(number);
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string key;
        if (!(words >> key))
            continue;
        std::vector<std::string> values;
        for (std::string word; words >> word;)
            values.push_back(word);

        std::string name = key;
        if (key == "band") {
            require(!values.empty(), where, "band without a code");
            int band = static_cast<int>(parse_number(values[0], where));
            require(band >= 0 && band < band_count && std::to_string(band) == values[0], where,
                    "band code must be 0 to 31");
            name = "band " + values[0];
            for (size_t k = 1; k < values.size(); k++)
                fit.bands[band].push_back(parse_number(values[k], where));
        } else if (key == "zero_charge" || key == "ring_current") {
            require(values.size() == 3, where, key + " takes a code, a control voltage and a value");
            double code = parse_number(values[0], where);
            require(code >= 0 && code < band_count && std::to_string(static_cast<int>(code)) == values[0], where,
                    key + " code must be 0 to 31");
            name = key + " " + values[0];
            double vctrl = parse_number(values[1], where);
            double value = parse_number(values[2], where);
            if (key == "zero_charge")
                fit.zero_charges.push_back({static_cast<int>(code), vctrl, value});
            else
                fit.ring_currents.push_back({static_cast<int>(code), vctrl, value});
        } else if (key == "corner") {
            require(values.size() == 1, where, "corner takes one name");
            fit.corner = values[0];
        } else if (key == "duty_centre") {
            require(values.size() == 1, where, "duty_centre takes one value");
            fit.duty_centre = static_cast<int>(parse_number(values[0], where));
        } else if (key == "levels") {
            for (const auto& word : values)
                fit.levels.push_back(parse_number(word, where));
        } else if (key == "restart") {
            require(!values.empty() && values.size() % 2 == 0, where, "restart takes ratio and cycle pairs");
            for (size_t k = 0; k < values.size(); k += 2) {
                fit.restart_ratios.push_back(static_cast<int>(parse_number(values[k], where)));
                fit.restart_cycles.push_back(parse_number(values[k + 1], where));
            }
        } else if (key == "restart_preset") {
            require(!values.empty(), where, "restart_preset takes the cycles of each preset from 0");
            for (const auto& word : values)
                fit.restart_preset.push_back(parse_number(word, where));
        } else if (key == "pump_slope") {
            require(!values.empty() && values.size() % 3 == 0, where, "pump_slope takes code, up and down triples");
            for (size_t k = 0; k < values.size(); k += 3) {
                fit.slope_codes.push_back(parse_number(values[k], where));
                fit.slope_up.push_back(parse_number(values[k + 1], where));
                fit.slope_down.push_back(parse_number(values[k + 2], where));
            }
        } else if (key == "comparator") {
            require(!values.empty() && values.size() % 2 == 0, where, "comparator takes lead and offset pairs");
            for (size_t k = 0; k < values.size(); k += 2) {
                fit.comparator_leads.push_back(parse_number(values[k], where));
                fit.comparator_offsets.push_back(parse_number(values[k + 1], where));
            }
        } else if (scalars.count(key)) {
            require(values.size() == 1, where, key + " takes one value");
            *scalars.at(key) = parse_number(values[0], where);
        } else if (pairs.count(key)) {
            require(values.size() == 2, where, key + " takes the values at codes 0 and 31");
            *pairs.at(key) = {parse_number(values[0], where), parse_number(values[1], where)};
        } else {
            throw std::runtime_error(where + ": unknown key '" + key + "'");
        }
        require(seen.insert(name).second, where, name + " given twice");
    }

    std::vector<std::string> missing;
    for (const auto& entry : scalars)
        if (!seen.count(entry.first))
            missing.push_back(entry.first);
    for (const auto& entry : pairs)
        if (!seen.count(entry.first))
            missing.push_back(entry.first);
    for (const char* key : {"corner", "duty_centre", "levels", "restart", "restart_preset", "comparator", "pump_slope"})
        if (!seen.count(key))
            missing.push_back(key);
    for (int band = 0; band < band_count; band++)
        if (!seen.count("band " + std::to_string(band)))
            missing.push_back("band " + std::to_string(band));
    if (fit.zero_charges.empty())
        missing.push_back("zero_charge");
    if (fit.ring_currents.empty())
        missing.push_back("ring_current");
    if (!missing.empty()) {
        std::string list;
        for (const auto& key : missing)
            list += (list.empty() ? "" : ", ") + key;
        throw std::runtime_error("fit file " + path + " lacks " + list);
    }

    std::sort(fit.zero_charges.begin(), fit.zero_charges.end(),
              [](const ZeroCharge& a, const ZeroCharge& b) { return a.code < b.code; });
    std::sort(fit.ring_currents.begin(), fit.ring_currents.end(),
              [](const RingCurrent& a, const RingCurrent& b) { return a.band < b.band; });
    check_fit(fit, "fit file " + path);
    return fit;
}

void write_fit(const Fit& fit, const std::string& path)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error("fit file " + path + " cannot be written");
    out << std::setprecision(9);
    out << "corner " << fit.corner << "\n";
    out << "vdd " << fit.vdd << "\nreference_hz " << fit.reference_hz << "\n";
    out << "resistance " << fit.resistance << "\nc1 " << fit.c1 << "\nc2 " << fit.c2 << "\n";
    out << "varactor " << fit.varactor << "\n";
    out << "hold_resistance " << fit.hold_resistance << "\nhold_error " << fit.hold_error << "\n";
    out << "leakage " << fit.leakage << "\n";
    for (const auto& point : fit.zero_charges)
        out << "zero_charge " << point.code << " " << point.vctrl << " " << point.coulombs << "\n";
    for (const auto& point : fit.ring_currents)
        out << "ring_current " << point.band << " " << point.vctrl << " " << point.amperes << "\n";
    out << "pump_up " << fit.pump_up[0] << " " << fit.pump_up[1] << "\n";
    out << "pump_down " << fit.pump_down[0] << " " << fit.pump_down[1] << "\n";
    out << "pump_up_gear " << fit.pump_up_gear[0] << " " << fit.pump_up_gear[1] << "\n";
    out << "pump_down_gear " << fit.pump_down_gear[0] << " " << fit.pump_down_gear[1] << "\n";
    if (!fit.slope_codes.empty()) {
        out << "pump_slope";
        for (size_t k = 0; k < fit.slope_codes.size(); k++)
            out << " " << fit.slope_codes[k] << " " << fit.slope_up[k] << " " << fit.slope_down[k];
        out << "\n";
    }
    out << "window " << fit.window << "\nreset_width " << fit.reset_width << "\n";
    out << "divider_delay " << fit.divider_delay << "\nrestart";
    for (size_t k = 0; k < fit.restart_ratios.size(); k++)
        out << " " << fit.restart_ratios[k] << " " << fit.restart_cycles[k];
    out << "\nrestart_preset";
    for (double cycles : fit.restart_preset)
        out << " " << cycles;
    out << "\ncomparator";
    for (size_t k = 0; k < fit.comparator_leads.size(); k++)
        out << " " << fit.comparator_leads[k] << " " << fit.comparator_offsets[k];
    out << "\n";
    out << "comparator_resolution " << fit.comparator_resolution << "\n";
    out << "duty_step " << fit.duty_step << "\nduty_centre " << fit.duty_centre << "\n";
    out << "duty_detector " << fit.duty_detector << "\nlevels";
    for (double level : fit.levels)
        out << " " << level;
    out << "\n";
    for (int band = 0; band < band_count; band++) {
        out << "band " << band;
        for (double f : fit.bands[band])
            out << " " << f;
        out << "\n";
    }
}

int search_band(const Fit& fit, double target_hz)
{
    int code = 0;
    for (int bit = 4; bit >= 0; bit--) {
        int trial = code | (1 << bit);
        if (fit.frequency(trial, fit.vdd / 2) > target_hz)
            code = trial;
    }
    return code;
}

double locked_vctrl(const Fit& fit, int band, double target_hz)
{
    double low = 0.0, high = fit.vdd;
    double f_low = fit.frequency(band, low) - target_hz;
    double f_high = fit.frequency(band, high) - target_hz;
    if (f_low * f_high > 0)
        return std::nan("");
    for (int k = 0; k < 60; k++) {
        double middle = 0.5 * (low + high);
        double f_middle = fit.frequency(band, middle) - target_hz;
        if ((f_middle < 0) == (f_low < 0)) {
            low = middle;
            f_low = f_middle;
        } else {
            high = middle;
        }
    }
    return 0.5 * (low + high);
}

// Typical: bands from the typical bands run (control 0.2, VDD/2, 0.5 V and VDD, ideal 10 uA ring bias),
// pump currents from the typical cp run, the ring's load on vctrl from the typical loop run, the divider's
// restart (7 clock edges from preset 0 and 2 more for each step of a trial preset) from the typical
// divider run, the detector's zero-error pulse from the settling run, the pump's zero-error charge and
// the ring's dc current into vctrl from the typical model bench run that first measured them at the 3.0
// and 6.0 GHz bands, and the comparator's bias from its nominal bench at a 90 degree lead. The hold error
// is not measured there and is set to zero.
Fit typical_fit()
{
    Fit fit;
    fit.corner = "tt";
    fit.vdd = 0.7;
    fit.varactor = 2.031e-13;
    fit.leakage = -50e-9;
    fit.zero_charges = {{4, 0.2997, 1.21129e-16}, {12, 0.2796, 8.25172e-17}};
    fit.ring_currents = {{5, 0.2997, -7.2663e-8}, {8, 0.3, -5.8156e-8}, {20, 0.2796, -5.5334e-9}};
    fit.pump_up = {10.14e-6, 49.79e-6};
    fit.pump_down = {10.10e-6, 49.68e-6};
    fit.pump_up_gear = {40.46e-6, 197.9e-6};
    fit.pump_down_gear = {40.36e-6, 197.8e-6};
    fit.reset_width = 49e-12;
    fit.divider_delay = 25e-12;
    fit.restart_ratios = {24};
    fit.restart_cycles = {7};
    fit.restart_preset = {0, 2, 4, 6, 8};
    fit.comparator_leads = {90};
    fit.comparator_offsets = {0.0027};
    fit.levels = {0.2, 0.35, 0.5, 0.7};
    const double table[band_count][4] = {
        {7.196, 8.384, 9.086, 9.171}, {6.761, 7.819, 8.415, 8.475}, {6.363, 7.301, 7.807, 7.852},
        {6.007, 6.841, 7.273, 7.308}, {5.677, 6.417, 6.789, 6.816}, {5.383, 6.047, 6.369, 6.390},
        {5.114, 5.708, 5.990, 6.007}, {4.871, 5.407, 5.655, 5.669}, {4.642, 5.124, 5.344, 5.356},
        {4.438, 4.878, 5.073, 5.084}, {4.249, 4.649, 4.825, 4.833}, {4.076, 4.442, 4.600, 4.609},
        {3.913, 4.249, 4.392, 4.399}, {3.766, 4.075, 4.205, 4.212}, {3.627, 3.912, 4.032, 4.038},
        {3.499, 3.763, 3.873, 3.878}, {3.375, 3.620, 3.720, 3.724}, {3.263, 3.492, 3.584, 3.589},
        {3.158, 3.371, 3.457, 3.460}, {3.060, 3.259, 3.339, 3.343}, {2.966, 3.152, 3.227, 3.230},
        {2.879, 3.054, 3.124, 3.127}, {2.796, 2.961, 3.026, 3.029}, {2.719, 2.874, 2.935, 2.938},
        {2.643, 2.790, 2.847, 2.849}, {2.574, 2.712, 2.766, 2.769}, {2.507, 2.638, 2.689, 2.692},
        {2.445, 2.569, 2.617, 2.619}, {2.384, 2.502, 2.548, 2.549}, {2.327, 2.439, 2.483, 2.484},
        {2.272, 2.379, 2.420, 2.422}, {2.221, 2.323, 2.361, 2.363},
    };
    for (int band = 0; band < band_count; band++)
        for (double f : table[band])
            fit.bands[band].push_back(f * 1e9);
    check_fit(fit, "typical_fit");
    return fit;
}

// Slow: bands from the slow bands run, filter values at res_scale and cap_scale 1.2, the ring's load on
// vctrl from the slow settling run, the detector's zero-error pulse from the same run, and the pump's
// zero-error charge and the ring's dc current into vctrl from the slow model bench run that first
// measured them at the 3.0 and 6.0 GHz bands. The slow cp run used an ideal 10 uA reference, and the bias
// block supplies VDD over a filter-kind resistor, so its currents are scaled by 0.665 / 0.7 / 1.2. The
// comparator's bias is the typical one, since no slow nominal comparator run exists, and the divider's
// restart is the typical divider run's count, which the slow run repeats.
Fit slow_fit()
{
    Fit fit;
    fit.corner = "ss";
    fit.vdd = 0.665;
    fit.resistance = 12e3;
    fit.c1 = 25.2e-12;
    fit.c2 = 1.044e-12;
    fit.varactor = 4.123e-13;
    fit.leakage = -50e-9;
    fit.zero_charges = {{0, 0.3056, 2.37044e-16}, {8, 0.2484, 2.5073e-16}};
    fit.ring_currents = {{1, 0.3056, -5.5527e-8}, {8, 0.3, -7.7492e-9}, {13, 0.2484, -3.1426e-9}};
    const double bias = 0.665 / 0.7 / 1.2;
    fit.pump_up = {10.85e-6 * bias, 51.71e-6 * bias};
    fit.pump_down = {10.77e-6 * bias, 51.54e-6 * bias};
    fit.pump_up_gear = {41.58e-6 * bias, 197.8e-6 * bias};
    fit.pump_down_gear = {41.43e-6 * bias, 197.4e-6 * bias};
    fit.reset_width = 66e-12;
    fit.divider_delay = 33e-12;
    fit.restart_ratios = {24};
    fit.restart_cycles = {7};
    fit.restart_preset = {0, 2, 4, 6, 8};
    fit.comparator_leads = {90};
    fit.comparator_offsets = {0.0027};
    fit.levels = {0.2, 0.3325, 0.5, 0.665};
    const double table[band_count][4] = {
        {5.634, 6.361, 6.864, 6.916}, {5.305, 5.953, 6.384, 6.423}, {5.002, 5.580, 5.950, 5.980},
        {4.733, 5.249, 5.570, 5.594}, {4.481, 4.943, 5.221, 5.241}, {4.259, 4.675, 4.919, 4.935},
        {4.053, 4.428, 4.644, 4.658}, {3.868, 4.208, 4.400, 4.412}, {3.691, 3.999, 4.171, 4.181},
        {3.535, 3.817, 3.971, 3.980}, {3.390, 3.647, 3.787, 3.795}, {3.257, 3.493, 3.620, 3.627},
        {3.130, 3.348, 3.464, 3.470}, {3.016, 3.217, 3.323, 3.329}, {2.908, 3.095, 3.192, 3.198},
        {2.809, 2.983, 3.072, 3.077}, {2.711, 2.872, 2.955, 2.960}, {2.624, 2.775, 2.852, 2.856},
        {2.542, 2.683, 2.754, 2.758}, {2.465, 2.597, 2.664, 2.667}, {2.391, 2.515, 2.577, 2.580},
        {2.323, 2.440, 2.498, 2.501}, {2.258, 2.368, 2.423, 2.425}, {2.197, 2.301, 2.353, 2.355},
        {2.137, 2.235, 2.283, 2.286}, {2.082, 2.175, 2.221, 2.223}, {2.029, 2.118, 2.161, 2.163},
        {1.980, 2.064, 2.105, 2.107}, {1.932, 2.011, 2.050, 2.052}, {1.887, 1.963, 1.999, 2.001},
        {1.843, 1.916, 1.950, 1.952}, {1.802, 1.871, 1.905, 1.906},
    };
    for (int band = 0; band < band_count; band++)
        for (double f : table[band])
            fit.bands[band].push_back(f * 1e9);
    check_fit(fit, "slow_fit");
    return fit;
}

}
