#include "measure.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <sstream>

namespace vesband {

namespace {

double crossing(double t0, double v0, double t1, double v1, double level)
{
    if (v1 == v0)
        return t1;
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0);
}

}

std::vector<double> edges(const std::vector<double>& time, const std::vector<double>& value, Edge edge,
                          std::optional<double> level, Window window)
{
    if (time.size() != value.size() || time.size() < 2)
        throw MeasureError("edges: too few samples");

    double low = 1e300, high = -1e300;
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] >= window.from && time[i] <= window.to) {
            low = std::min(low, value[i]);
            high = std::max(high, value[i]);
        }
    if (low > high)
        throw MeasureError("edges: no samples in the window");
    double swing = high - low;
    double threshold = level ? *level : 0.5 * (low + high);
    if (!level && swing <= 0)
        throw MeasureError("edges: the signal does not move");
    double band = 0.1 * swing;

    // a rising edge is the last upward crossing of the threshold before the signal clears the band
    double sign = edge == Edge::rising ? 1.0 : -1.0;
    std::vector<double> found;
    bool armed = false;
    bool pending = false;
    double candidate = 0;
    for (size_t i = 0; i < time.size(); ++i) {
        double v = sign * (value[i] - threshold);
        if (v < -band) {
            armed = true;
            pending = false;
        }
        if (i > 0 && armed) {
            double previous = sign * (value[i - 1] - threshold);
            if (previous < 0 && v >= 0) {
                candidate = crossing(time[i - 1], previous, time[i], v, 0.0);
                pending = true;
            }
        }
        if (pending && v > band) {
            if (candidate >= window.from && candidate <= window.to)
                found.push_back(candidate);
            pending = false;
            armed = false;
        }
    }
    return found;
}

double frequency(const std::vector<double>& rising)
{
    if (rising.size() < 3)
        throw MeasureError("frequency: fewer than two whole periods");
    return (rising.size() - 1) / (rising.back() - rising.front());
}

double duty_percent(const std::vector<double>& rising, const std::vector<double>& falling)
{
    double high = 0, period = 0;
    size_t next = 0;
    for (size_t i = 0; i + 1 < rising.size(); ++i) {
        while (next < falling.size() && falling[next] <= rising[i])
            ++next;
        if (next == falling.size() || falling[next] >= rising[i + 1])
            throw MeasureError("duty: a period without a falling edge");
        high += falling[next] - rising[i];
        period += rising[i + 1] - rising[i];
    }
    if (period <= 0)
        throw MeasureError("duty: fewer than one whole period");
    return 100.0 * high / period;
}

std::vector<int> counts(const std::vector<double>& clock_rising, const std::vector<double>& out_rising)
{
    if (out_rising.size() < 2)
        throw MeasureError("count: fewer than two output edges");
    std::vector<int> result;
    for (size_t i = 0; i + 1 < out_rising.size(); ++i) {
        auto first = std::upper_bound(clock_rising.begin(), clock_rising.end(), out_rising[i]);
        auto last = std::upper_bound(clock_rising.begin(), clock_rising.end(), out_rising[i + 1]);
        result.push_back(static_cast<int>(last - first));
    }
    return result;
}

std::vector<double> pulse_widths(const std::vector<double>& rising, const std::vector<double>& falling)
{
    std::vector<double> widths;
    for (double start : rising) {
        auto end = std::upper_bound(falling.begin(), falling.end(), start);
        if (end == falling.end())
            break;
        widths.push_back(*end - start);
    }
    if (widths.empty())
        throw MeasureError("pulse: no complete pulse");
    return widths;
}

double delay(const std::vector<double>& from_edges, const std::vector<double>& to_edges, double after)
{
    auto start = std::lower_bound(from_edges.begin(), from_edges.end(), after);
    if (start == from_edges.end())
        throw MeasureError("delay: no starting edge");
    auto end = std::upper_bound(to_edges.begin(), to_edges.end(), *start);
    if (end == to_edges.end())
        throw MeasureError("delay: no ending edge");
    return *end - *start;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at)
{
    if (x.size() != y.size() || x.empty())
        throw MeasureError("interpolate: no data");
    if (at < x.front() || at > x.back())
        throw MeasureError("interpolate: outside the data");
    auto upper = std::lower_bound(x.begin(), x.end(), at);
    size_t i = upper - x.begin();
    if (i == 0)
        return y[0];
    double span = x[i] - x[i - 1];
    if (span <= 0)
        return y[i];
    return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / span;
}

double average(const std::vector<double>& time, const std::vector<double>& value, Window window)
{
    if (window.from < time.front() || window.to > time.back() || window.to <= window.from)
        throw MeasureError("average: the window is not inside the data");
    double area = 0;
    double t0 = window.from;
    double v0 = interpolate(time, value, t0);
    auto i = std::upper_bound(time.begin(), time.end(), t0) - time.begin();
    for (; i < static_cast<long>(time.size()) && time[i] < window.to; ++i) {
        area += 0.5 * (v0 + value[i]) * (time[i] - t0);
        t0 = time[i];
        v0 = value[i];
    }
    double v1 = interpolate(time, value, window.to);
    area += 0.5 * (v0 + v1) * (window.to - t0);
    return area / (window.to - window.from);
}

StartState start_state(const std::vector<double>& time, const std::vector<double>& ck,
                       const std::vector<double>& vctrl, const std::vector<double>& c1, Window window,
                       double gain)
{
    auto rising = edges(time, ck, Edge::rising, std::nullopt, window);
    if (rising.size() < 21)
        throw MeasureError("start: fewer than twenty whole periods in the window");
    size_t middle = rising.size() / 2, last = rising.size() - 1;
    StartState s;
    s.frequency = frequency(rising);
    s.first_half = frequency(std::vector<double>(rising.begin(), rising.begin() + middle + 1));
    s.second_half = frequency(std::vector<double>(rising.begin() + middle, rising.end()));
    s.ring_vctrl = average(time, vctrl, {rising.front(), rising.back()});
    s.first_vctrl = average(time, vctrl, {rising.front(), rising[middle]});
    s.second_vctrl = average(time, vctrl, {rising[middle], rising.back()});
    s.vctrl = average(time, vctrl, {rising[last - 10], rising.back()});
    s.c1 = average(time, c1, {rising[last - 10], rising.back()});
    double unexplained = (s.second_half - s.first_half) - gain * (s.second_vctrl - s.first_vctrl);
    s.uncertainty_ppm = std::fabs(unexplained) / s.frequency * 1e6;
    return s;
}

double harmonic_amplitude(const std::vector<double>& time, const std::vector<double>& value, double frequency,
                          Window window)
{
    if (window.from < time.front() || window.to > time.back() || window.to <= window.from || frequency <= 0)
        throw MeasureError("harmonic: the window is not inside the data");
    double periods = (window.to - window.from) * frequency;
    if (periods < 0.999 || std::abs(periods - std::round(periods)) > 1e-6 * periods)
        throw MeasureError("harmonic: the window is not a whole number of periods");

    std::vector<double> t = {window.from};
    for (double sample : time)
        if (sample > window.from && sample < window.to)
            t.push_back(sample);
    t.push_back(window.to);

    // the samples are joined by straight lines, and each piece is integrated exactly
    double w = 2 * M_PI * frequency;
    double in_phase = 0;
    double quadrature = 0;
    for (size_t i = 1; i < t.size(); ++i) {
        double h = t[i] - t[i - 1];
        if (h <= 0)
            continue;
        double a = interpolate(time, value, t[i - 1]);
        double b = interpolate(time, value, t[i]);
        double slope = (b - a) / h;
        double wa = w * (t[i - 1] - window.from);
        double wb = w * (t[i] - window.from);
        in_phase += (b * std::sin(wb) - a * std::sin(wa)) / w + slope * (std::cos(wb) - std::cos(wa)) / (w * w);
        quadrature += (a * std::cos(wa) - b * std::cos(wb)) / w + slope * (std::sin(wb) - std::sin(wa)) / (w * w);
    }
    double span = window.to - window.from;
    return 2 / span * std::hypot(in_phase, quadrature);
}

double largest_distance(const std::vector<double>& time, const std::vector<double>& a, const std::vector<double>& b,
                        double share, Window window)
{
    if (window.from < time.front() || window.to > time.back() || window.to <= window.from)
        throw MeasureError("distance: the window is not inside the data");
    auto gap = [&](double t) { return std::abs(interpolate(time, a, t) - share * interpolate(time, b, t)); };
    double worst = std::max(gap(window.from), gap(window.to));
    for (size_t i = 0; i < time.size(); ++i)
        if (time[i] > window.from && time[i] < window.to)
            worst = std::max(worst, std::abs(a[i] - share * b[i]));
    return worst;
}

double flatness_percent(const std::vector<double>& x, const std::vector<double>& y, double from, double to,
                        double at)
{
    double reference = interpolate(x, y, at);
    if (reference == 0)
        throw MeasureError("flat: zero at the reference point");
    interpolate(x, y, from);
    interpolate(x, y, to);
    double worst = 0;
    for (double edge : {from, to})
        worst = std::max(worst, std::fabs(interpolate(x, y, edge) / reference - 1));
    for (size_t i = 0; i < x.size(); ++i)
        if (x[i] >= from && x[i] <= to)
            worst = std::max(worst, std::fabs(y[i] / reference - 1));
    return 100.0 * worst;
}

namespace {

// the divider edge nearest each of the last cycles + 1 reference edges, with wander and mean phase
Phase compared_edges(const std::vector<double>& ref_rising, const std::vector<double>& div_rising, int cycles,
                     std::vector<double>& divs, double& ref_period)
{
    if (cycles < 2 || static_cast<int>(ref_rising.size()) < cycles + 1)
        throw MeasureError("phase: fewer reference edges than cycles");
    std::vector<double> refs(ref_rising.end() - (cycles + 1), ref_rising.end());
    ref_period = (refs.back() - refs.front()) / cycles;

    std::vector<double> errors;
    divs.clear();
    for (double r : refs) {
        auto near = std::lower_bound(div_rising.begin(), div_rising.end(), r);
        double best = 1e300;
        if (near != div_rising.end())
            best = *near;
        if (near != div_rising.begin() && std::fabs(*(near - 1) - r) < std::fabs(best - r))
            best = *(near - 1);
        if (!(std::fabs(best - r) < 0.5 * ref_period))
            throw MeasureError("phase: a reference edge without a divider edge within half a period");
        divs.push_back(best);
        errors.push_back(best - r);
    }

    Phase result{};
    auto [low, high] = std::minmax_element(errors.begin(), errors.end());
    result.wander_ps = (*high - *low) * 1e12;
    double sum = 0;
    for (double e : errors)
        sum += e;
    result.mean_ps = sum / errors.size() * 1e12;
    return result;
}

}

Phase phase(const std::vector<double>& ref_rising, const std::vector<double>& div_rising,
            const std::vector<double>& osc_rising, int cycles, int ratio)
{
    std::vector<double> divs;
    double ref_period = 0;
    Phase result = compared_edges(ref_rising, div_rising, cycles, divs, ref_period);

    auto first = std::lower_bound(osc_rising.begin(), osc_rising.end(), divs.front());
    auto last = std::upper_bound(osc_rising.begin(), osc_rising.end(), divs.back());
    if (last - first < 3)
        throw MeasureError("phase: too few oscillator edges");
    double osc = (last - first - 1) / (*(last - 1) - *first);
    result.frequency_error_ppm = (osc * ref_period / ratio - 1) * 1e6;

    for (int count : counts(osc_rising, divs))
        if (count != ratio)
            ++result.count_errors;
    return result;
}

Phase phase_from_count(const std::vector<double>& ref_rising, const std::vector<double>& div_rising,
                       const std::vector<double>& time, const std::vector<double>& count, int cycles, int ratio)
{
    std::vector<double> divs;
    double ref_period = 0;
    Phase result = compared_edges(ref_rising, div_rising, cycles, divs, ref_period);

    std::vector<double> at;
    for (double d : divs)
        at.push_back(interpolate(time, count, d));
    double osc = (at.back() - at.front()) / (divs.back() - divs.front());
    if (!(osc > 0))
        throw MeasureError("phase: the oscillator's count does not rise over the compared cycles");
    result.frequency_error_ppm = (osc * ref_period / ratio - 1) * 1e6;

    // an oscillator edge is a whole count, so a divider period holds the whole counts it spans
    for (size_t k = 0; k + 1 < at.size(); ++k)
        if (std::floor(at[k + 1]) - std::floor(at[k]) != ratio)
            ++result.count_errors;
    return result;
}

Correction correction(const std::vector<double>& ref_rising, const std::vector<double>& div_rising,
                      const std::vector<double>& time, const std::vector<double>& charge, int gain_sign,
                      double min_error)
{
    if (gain_sign != 1 && gain_sign != -1)
        throw MeasureError("correction: the gain sign must be 1 or -1");
    if (ref_rising.size() < 2)
        throw MeasureError("correction: fewer than two reference edges");
    double period = (ref_rising.back() - ref_rising.front()) / (ref_rising.size() - 1);

    // the charge is read just before each reference edge, once the pulses of the cycle have ended
    auto settled = [&](double edge) {
        return average(time, charge, Window{edge - 0.25 * period, edge - 0.05 * period});
    };

    double drift = settled(ref_rising.front()) - settled(ref_rising.front() - period);

    Correction result{};
    for (size_t k = 0; k + 1 < ref_rising.size(); ++k) {
        double r = ref_rising[k];
        auto near = std::lower_bound(div_rising.begin(), div_rising.end(), r - 0.5 * period);
        if (near == div_rising.end() || *near > r + 0.5 * period)
            throw MeasureError("correction: a reference edge without a divider edge within half a period");
        double error = *near - r;
        if (std::fabs(error) < min_error)
            continue;
        double change = settled(ref_rising[k + 1]) - settled(r) - drift;
        ++result.checked;
        if ((change * gain_sign > 0) != (error > 0))
            ++result.sign_errors;
    }
    return result;
}

std::vector<CycleCharge> cycle_charges(const std::vector<double>& time, const std::vector<double>& current,
                                       const std::vector<double>& plus, const std::vector<double>& minus,
                                       double first_edge, double period, int count, double open_before,
                                       double quiet_before)
{
    if (count < 1 || period <= 0)
        throw MeasureError("cycles: no cycles asked for");
    std::vector<CycleCharge> result;
    for (int k = 0; k < count; ++k) {
        double edge = first_edge + k * period;
        Window window{edge - open_before, edge - open_before + period};
        double charge = average(time, current, window) * period;
        double offset = interpolate(time, plus, edge - quiet_before) - interpolate(time, minus, edge - quiet_before);
        result.push_back({edge, charge * 1e15, offset * 1e3});
    }
    return result;
}

Slopes slopes(std::vector<std::pair<double, double>> points, double up_ua, double dn_ua)
{
    if (points.size() < 3)
        throw MeasureError("slopes: fewer than three points");
    if (up_ua <= 0 || dn_ua <= 0)
        throw MeasureError("slopes: the pump currents must be positive");
    std::sort(points.begin(), points.end());
    Slopes result{1e300, -1e300, 0, -1};
    for (size_t i = 0; i < points.size(); ++i) {
        auto [error, charge] = points[i];
        if (error == 0)
            result.static_phase_error_ps = std::fabs(charge) / (0.5 * (up_ua + dn_ua)) * 1e3;
        if (i == 0)
            continue;
        auto [before, before_charge] = points[i - 1];
        if (error == before)
            throw MeasureError("slopes: two points at one phase error");
        if (charge <= before_charge)
            ++result.nonmonotonic_steps;
        double current = error > 0 ? up_ua : dn_ua;
        double ratio = (charge - before_charge) / ((error - before) * current * 1e-3);
        result.min_ratio = std::min(result.min_ratio, ratio);
        result.max_ratio = std::max(result.max_ratio, ratio);
    }
    if (result.static_phase_error_ps < 0)
        throw MeasureError("slopes: no point at zero error");
    return result;
}

SideGains side_gains(const std::vector<std::pair<double, double>>& points)
{
    bool zero = false;
    for (const auto& [error, charge] : points)
        zero = zero || error == 0;
    if (!zero)
        throw MeasureError("gains: no point at zero error");
    auto fit = [&](int sign) {
        double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
        for (const auto& [error, charge] : points) {
            if (error * sign < 0)
                continue;
            n += 1;
            sx += error;
            sy += charge;
            sxx += error * error;
            sxy += error * charge;
        }
        if (n < 3)
            throw MeasureError("gains: fewer than two points on one side of zero");
        double spread = n * sxx - sx * sx;
        if (spread <= 0)
            throw MeasureError("gains: the points of one side share one error");
        return (n * sxy - sx * sy) / spread * 1e-3;
    };
    return {fit(1), fit(-1)};
}

size_t settled_from(const std::vector<double>& values, double tolerance)
{
    if (values.empty())
        throw MeasureError("settle: no values");
    size_t from = values.size() - 1;
    while (from > 0 && std::fabs(values[from - 1] - values.back()) <= tolerance)
        --from;
    return from;
}

double largest_magnitude(const std::vector<double>& values)
{
    if (values.empty())
        throw MeasureError("largest: no values");
    double worst = 0;
    for (double v : values)
        worst = std::max(worst, std::fabs(v));
    return worst;
}

double ramp_capacitance(const std::vector<double>& time, const std::vector<double>& current,
                        const std::vector<double>& clock_rising, Window still, Window moving, double slope)
{
    if (slope == 0)
        throw MeasureError("capacitance: the ramp has no slope");
    auto whole = [&](Window window) {
        auto first = std::lower_bound(clock_rising.begin(), clock_rising.end(), window.from);
        auto last = std::upper_bound(clock_rising.begin(), clock_rising.end(), window.to);
        if (last - first < 2)
            throw MeasureError("capacitance: no whole clock period in a window");
        return average(time, current, Window{*first, *(last - 1)});
    };
    // the source's current flows out of the node it charges, so it falls while the ramp rises
    return (whole(still) - whole(moving)) / slope;
}

std::vector<std::vector<double>> parse_table(const std::string& text, const std::string& origin, size_t columns)
{
    std::istringstream lines(text);
    std::string line;
    std::vector<std::vector<double>> rows;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos)
            continue;
        std::istringstream fields(line);
        std::vector<double> row(columns);
        std::string extra;
        for (double& value : row)
            if (!(fields >> value))
                throw MeasureError(origin + ":" + std::to_string(number) + ": expected " +
                                   std::to_string(columns) + " numbers");
        if (fields >> extra)
            throw MeasureError(origin + ":" + std::to_string(number) + ": more than " + std::to_string(columns) +
                               " numbers");
        rows.push_back(row);
    }
    if (rows.empty())
        throw MeasureError(origin + ": no data");
    return rows;
}

std::vector<BandPoint> parse_bands(const std::string& text, const std::string& origin)
{
    std::vector<BandPoint> points;
    for (const auto& row : parse_table(text, origin, 3)) {
        BandPoint point{static_cast<int>(row[0]), row[1], row[2]};
        if (point.code != row[0] || point.code < 0 || point.freq <= 0)
            throw MeasureError(origin + ": expected 'code vctrl freq' with a whole code and a frequency, got " +
                               std::to_string(row[0]) + " " + std::to_string(row[2]));
        points.push_back(point);
    }
    return points;
}

namespace {

double lookup(const std::vector<BandPoint>& points, int code, double vctrl)
{
    for (const auto& point : points)
        if (point.code == code && std::fabs(point.vctrl - vctrl) < 1e-3)
            return point.freq;
    std::ostringstream message;
    message << "bands: no point at code " << code << " and " << vctrl << " V";
    throw MeasureError(message.str());
}

}

Bands bands(const std::vector<BandPoint>& points, double vdd, double window_low, double window_high,
            double target_low, double target_high)
{
    int top = 0;
    for (const auto& point : points)
        top = std::max(top, point.code);
    if (top < 31)
        throw MeasureError("bands: codes 0 to 31 are needed");

    std::vector<double> low(top + 1), high(top + 1);
    for (int code = 0; code <= top; ++code) {
        double a = lookup(points, code, window_low), b = lookup(points, code, window_high);
        low[code] = std::min(a, b);
        high[code] = std::max(a, b);
    }

    Bands result{};
    int end = 0;
    while (end < top && high[end + 1] >= low[end])
        ++end;
    result.high_edge_ghz = high[0] * 1e-9;
    result.low_edge_ghz = *std::min_element(low.begin(), low.begin() + end + 1) * 1e-9;

    auto reaches = [&](int code) { return high[code] >= target_low && low[code] <= target_high; };
    double overlap = 1e300;
    for (int code = 0; code < top; ++code) {
        if (!reaches(code) || !reaches(code + 1))
            continue;
        double shared = std::min(high[code], high[code + 1]) - std::max(low[code], low[code + 1]);
        double narrower = std::min(high[code] - low[code], high[code + 1] - low[code + 1]);
        overlap = std::min(overlap, 100.0 * shared / narrower);
    }
    if (overlap == 1e300)
        throw MeasureError("bands: no adjacent bands reach the target range");
    result.overlap_min_pct = overlap;

    std::vector<double> levels;
    for (const auto& point : points)
        if (std::find_if(levels.begin(), levels.end(), [&](double v) { return std::fabs(v - point.vctrl) < 1e-3; }) ==
            levels.end())
            levels.push_back(point.vctrl);
    for (double vctrl : levels)
        for (int code = 0; code < top; ++code)
            if (lookup(points, code + 1, vctrl) >= lookup(points, code, vctrl))
                ++result.monotonic_violations;

    result.f0_half_ghz = lookup(points, 0, vdd / 2) * 1e-9;
    result.f31_half_ghz = lookup(points, 31, vdd / 2) * 1e-9;
    result.f0_top_ghz = lookup(points, 0, vdd) * 1e-9;
    return result;
}

Pick pick(const std::vector<BandPoint>& points, double vdd, double target)
{
    int chosen = -1;
    for (const auto& point : points)
        if (std::fabs(point.vctrl - vdd / 2) < 1e-3 && point.freq > target)
            chosen = std::max(chosen, point.code);
    if (chosen < 0)
        throw MeasureError("pick: no code reaches the target at VDD/2");

    std::vector<BandPoint> curve;
    for (const auto& point : points)
        if (point.code == chosen)
            curve.push_back(point);
    std::sort(curve.begin(), curve.end(), [](const BandPoint& a, const BandPoint& b) { return a.vctrl < b.vctrl; });
    for (size_t i = 0; i + 1 < curve.size(); ++i) {
        double f0 = curve[i].freq, f1 = curve[i + 1].freq;
        if ((f0 - target) * (f1 - target) <= 0 && f0 != f1)
            return {chosen, curve[i].vctrl + (target - f0) * (curve[i + 1].vctrl - curve[i].vctrl) / (f1 - f0)};
    }
    throw MeasureError("pick: the chosen code does not cross the target on its measured curve");
}

}
