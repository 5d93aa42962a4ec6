#include "sweep.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <functional>
#include <set>
#include <stdexcept>
#include <utility>

namespace vesband {

std::vector<int> search_outcomes(const Fit& fit, double target_hz, double resolution)
{
    if (target_hz <= 0 || resolution < 0)
        throw std::runtime_error("search outcomes need a positive target and resolution");
    std::set<int> ends;
    std::function<void(int, int)> search = [&](int code, int bit) {
        if (bit < 0) {
            ends.insert(code);
            return;
        }
        int trial = code | (1 << bit);
        double difference = fit.frequency(trial, fit.vdd / 2) / target_hz - 1.0;
        if (difference >= -resolution)
            search(trial, bit - 1);
        if (difference <= resolution)
            search(code, bit - 1);
    };
    search(0, 4);
    return {ends.begin(), ends.end()};
}

std::vector<SweepPoint> target_sweep(const Fit& fit, const std::vector<int>& pump_table, double low_hz,
                                     double high_hz, double step_hz)
{
    if (pump_table.size() != static_cast<size_t>(band_count))
        throw std::runtime_error("the sweep needs a pump code for every band");
    if (step_hz <= 0 || high_hz < low_hz)
        throw std::runtime_error("the sweep needs a positive step and a range");
    std::vector<SweepPoint> points;
    int steps = static_cast<int>(std::lround((high_hz - low_hz) / step_hz));
    for (int k = 0; k <= steps; k++) {
        double target = low_hz + k * step_hz;
        for (int band : search_outcomes(fit, target, fit.comparator_resolution)) {
            SweepPoint point;
            point.target_hz = target;
            point.band = band;
            point.pump_code = pump_table[band];
            point.vctrl = locked_vctrl(fit, band, target);
            point.locked = std::isfinite(point.vctrl);
            if (point.locked)
                point.figures =
                    loop_figures(loop_point(fit, band, point.pump_code, target / fit.reference_hz, point.vctrl));
            points.push_back(point);
        }
    }
    return points;
}

SweepFigures sweep_figures(const std::vector<SweepPoint>& points)
{
    SweepFigures figures;
    figures.bandwidth_min_hz = figures.phase_margin_min_deg = figures.vctrl_min = 1e300;
    figures.bandwidth_max_hz = figures.vctrl_max = -1e300;
    for (const auto& p : points) {
        figures.points++;
        if (!p.locked) {
            figures.unlocked++;
            continue;
        }
        figures.bandwidth_min_hz = std::min(figures.bandwidth_min_hz, p.figures.bandwidth_hz);
        figures.bandwidth_max_hz = std::max(figures.bandwidth_max_hz, p.figures.bandwidth_hz);
        figures.phase_margin_min_deg = std::min(figures.phase_margin_min_deg, p.figures.phase_margin_deg);
        figures.vctrl_min = std::min(figures.vctrl_min, p.vctrl);
        figures.vctrl_max = std::max(figures.vctrl_max, p.vctrl);
    }
    if (figures.points == figures.unlocked)
        throw std::runtime_error("no target of the sweep locks");
    return figures;
}

namespace {

struct Demand {
    const Fit* fit;
    double target_hz;
    double vctrl;
    double bandwidth_low;
    double bandwidth_high;
    bool end_outcome;
};

double point_margin(const Demand& demand, int band, int code, double margin_low_deg)
{
    auto figures =
        loop_figures(loop_point(*demand.fit, band, code, demand.target_hz / demand.fit->reference_hz, demand.vctrl));
    return std::min({std::log(figures.bandwidth_hz / demand.bandwidth_low),
                     std::log(demand.bandwidth_high / figures.bandwidth_hz),
                     (figures.phase_margin_deg - margin_low_deg) / 60.0});
}

void add_demands(std::vector<std::vector<Demand>>& demands, const Fit& fit, double target, double low, double high)
{
    for (int band : search_outcomes(fit, target, fit.comparator_resolution)) {
        double vctrl = locked_vctrl(fit, band, target);
        if (std::isfinite(vctrl))
            demands[band].push_back({&fit, target, vctrl, low, high, false});
    }
}

std::vector<std::vector<Demand>> demands_of(const std::vector<Fit>& fits, const TableAim& aim,
                                            const std::vector<EndOutcome>& ends)
{
    if (fits.empty())
        throw std::runtime_error("the pump table needs at least one fit");
    std::vector<std::vector<Demand>> demands(band_count);
    int steps = static_cast<int>(std::lround((aim.high_hz - aim.low_hz) / aim.step_hz));
    for (const auto& fit : fits)
        for (int k = 0; k <= steps; k++) {
            bool end = (k == 0 || k == steps);
            add_demands(demands, fit, aim.low_hz + k * aim.step_hz, end ? aim.end_bandwidth_low : aim.bandwidth_low,
                        end ? aim.end_bandwidth_high : aim.bandwidth_high);
        }
    for (const auto& end : ends) {
        if (end.band < 0 || end.band >= band_count)
            throw std::runtime_error("an end outcome's band is out of range");
        double vctrl = locked_vctrl(end.fit, end.band, end.target_hz);
        if (!std::isfinite(vctrl))
            throw std::runtime_error("an end outcome's band does not reach its target");
        demands[end.band].push_back({&end.fit, end.target_hz, vctrl, aim.bandwidth_low, aim.bandwidth_high, true});
    }
    return demands;
}

double band_margin(const std::vector<Demand>& demands, int band, int code, const TableAim& aim)
{
    double worst = 1e300;
    for (const auto& demand : demands)
        worst = std::min(worst, point_margin(demand, band, code, aim.margin_low_deg));
    return worst;
}

// the least margin of a code over the sweeps' demands and over the end outcomes' demands apart
std::pair<double, double> split_margin(const std::vector<Demand>& demands, int band, int code, const TableAim& aim)
{
    double sweeps = 1e300, ends = 1e300;
    for (const auto& demand : demands) {
        double margin = point_margin(demand, band, code, aim.margin_low_deg);
        if (demand.end_outcome)
            ends = std::min(ends, margin);
        else
            sweeps = std::min(sweeps, margin);
    }
    return {sweeps, ends};
}

// A band's code: where some code holds both the sweeps and the end outcomes, the one of those with the
// largest sweep margin (the end outcomes' on a tie), so that a band the end outcomes do not press keeps
// the code that the sweeps alone give; else, where some code holds the sweeps, the one of those with the
// largest least margin over both; else the code with the largest least margin over both.
int band_code(const std::vector<Demand>& demands, int band, const TableAim& aim)
{
    std::array<std::pair<double, double>, 32> margins;
    for (int code = 0; code <= 31; code++)
        margins[code] = split_margin(demands, band, code, aim);
    auto pick = [&](auto allowed, auto better) {
        int chosen = -1;
        for (int code = 0; code <= 31; code++)
            if (allowed(margins[code]) && (chosen < 0 || better(margins[code], margins[chosen])))
                chosen = code;
        return chosen;
    };
    auto least = [](const std::pair<double, double>& m) { return std::min(m.first, m.second); };
    int code = pick([](const auto& m) { return m.first >= 0 && m.second >= 0; },
                    [](const auto& a, const auto& b) { return a.first > b.first || (a.first == b.first && a.second > b.second); });
    if (code < 0)
        code = pick([](const auto& m) { return m.first >= 0; },
                    [&](const auto& a, const auto& b) { return least(a) > least(b) || (least(a) == least(b) && a.first > b.first); });
    if (code < 0)
        code = pick([](const auto&) { return true; }, [&](const auto& a, const auto& b) { return least(a) > least(b); });
    return code;
}

TableChoice scored(const std::vector<std::vector<Demand>>& demands, const std::vector<int>& table, const TableAim& aim)
{
    TableChoice choice;
    choice.codes = table;
    choice.used.assign(band_count, false);
    choice.margin.assign(band_count, 0.0);
    for (int band = 0; band < band_count; band++) {
        if (demands[band].empty())
            continue;
        choice.used[band] = true;
        choice.margin[band] = band_margin(demands[band], band, table[band], aim);
    }
    return choice;
}

}

TableChoice pump_table_from(const std::vector<Fit>& fits, const TableAim& aim, const std::vector<EndOutcome>& ends)
{
    auto demands = demands_of(fits, aim, ends);
    std::vector<int> codes(band_count, -1);
    for (int band = 0; band < band_count; band++) {
        if (demands[band].empty())
            continue;
        codes[band] = band_code(demands[band], band, aim);
    }

    // unused bands: the nearest used band's code, the faster one on a tie
    for (int band = 0; band < band_count; band++) {
        if (!demands[band].empty())
            continue;
        for (int distance = 1; distance < band_count && codes[band] < 0; distance++) {
            for (int other : {band - distance, band + distance})
                if (other >= 0 && other < band_count && !demands[other].empty() && codes[band] < 0)
                    codes[band] = codes[other];
        }
        if (codes[band] < 0)
            throw std::runtime_error("no band is reached by the sweep");
    }
    return scored(demands, codes, aim);
}

TableChoice table_margins(const std::vector<Fit>& fits, const TableAim& aim, const std::vector<int>& table,
                          const std::vector<EndOutcome>& ends)
{
    if (table.size() != static_cast<size_t>(band_count))
        throw std::runtime_error("the table needs a pump code for every band");
    return scored(demands_of(fits, aim, ends), table, aim);
}

}
