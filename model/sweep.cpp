#include "sweep.hpp"

#include <algorithm>
#include <cmath>
#include <functional>
#include <set>
#include <stdexcept>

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
};

double point_margin(const Demand& demand, int band, int code, double margin_low_deg)
{
    auto figures =
        loop_figures(loop_point(*demand.fit, band, code, demand.target_hz / demand.fit->reference_hz, demand.vctrl));
    return std::min({std::log(figures.bandwidth_hz / demand.bandwidth_low),
                     std::log(demand.bandwidth_high / figures.bandwidth_hz),
                     (figures.phase_margin_deg - margin_low_deg) / 60.0});
}

std::vector<std::vector<Demand>> demands_of(const std::vector<Fit>& fits, const TableAim& aim)
{
    if (fits.empty())
        throw std::runtime_error("the pump table needs at least one fit");
    std::vector<std::vector<Demand>> demands(band_count);
    int steps = static_cast<int>(std::lround((aim.high_hz - aim.low_hz) / aim.step_hz));
    for (const auto& fit : fits)
        for (int k = 0; k <= steps; k++) {
            double target = aim.low_hz + k * aim.step_hz;
            bool end = (k == 0 || k == steps);
            for (int band : search_outcomes(fit, target, fit.comparator_resolution)) {
                double vctrl = locked_vctrl(fit, band, target);
                if (!std::isfinite(vctrl))
                    continue;
                demands[band].push_back({&fit, target, vctrl, end ? aim.end_bandwidth_low : aim.bandwidth_low,
                                         end ? aim.end_bandwidth_high : aim.bandwidth_high});
            }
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

TableChoice pump_table_from(const std::vector<Fit>& fits, const TableAim& aim)
{
    auto demands = demands_of(fits, aim);
    std::vector<int> codes(band_count, -1);
    for (int band = 0; band < band_count; band++) {
        if (demands[band].empty())
            continue;
        double best = -1e300;
        for (int code = 0; code <= 31; code++) {
            double worst = band_margin(demands[band], band, code, aim);
            if (worst > best) {
                best = worst;
                codes[band] = code;
            }
        }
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

TableChoice table_margins(const std::vector<Fit>& fits, const TableAim& aim, const std::vector<int>& table)
{
    if (table.size() != static_cast<size_t>(band_count))
        throw std::runtime_error("the table needs a pump code for every band");
    return scored(demands_of(fits, aim), table, aim);
}

}
