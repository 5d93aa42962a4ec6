#pragma once

#include "fit.hpp"
#include "linear.hpp"

#include <vector>

namespace vesband {

// Every band that the binary search at VDD/2 can end on for the target: a trial whose frequency lies
// within the resolution of the target may be decided either way, every other trial decides right.
std::vector<int> search_outcomes(const Fit& fit, double target_hz, double resolution);

struct SweepPoint {
    double target_hz = 0.0;
    int band = 0;
    int pump_code = 0;
    bool locked = false;
    double vctrl = 0.0;
    LoopFigures figures;
};

struct SweepFigures {
    int points = 0;
    int unlocked = 0;
    double bandwidth_min_hz = 0.0;
    double bandwidth_max_hz = 0.0;
    double phase_margin_min_deg = 0.0;
    double vctrl_min = 0.0;
    double vctrl_max = 0.0;
};

// the linear loop at every outcome of every target from low to high in the given step, the ratio
// taken as target over reference, so that the bands move against the grid as they do between parts
std::vector<SweepPoint> target_sweep(const Fit& fit, const std::vector<int>& pump_table, double low_hz,
                                     double high_hz, double step_hz);
SweepFigures sweep_figures(const std::vector<SweepPoint>& points);

// Window a table must hold: the sweep's bandwidth window and phase margin everywhere, and the
// narrower window at the grid's end targets.
struct TableAim {
    double low_hz = 3.0e9;
    double high_hz = 6.0e9;
    double step_hz = 10e6;
    double bandwidth_low = 3.5e6;
    double bandwidth_high = 9.0e6;
    double margin_low_deg = 55.0;
    double end_bandwidth_low = 3.85e6;
    double end_bandwidth_high = 8.2e6;
};

struct TableChoice {
    std::vector<int> codes;
    std::vector<bool> used;
    // the least margin of each band's best code: the smallest of ln(bandwidth over its low edge),
    // ln(high edge over bandwidth) and (phase margin - its limit) / 60 degrees, negative where missed
    std::vector<double> margin;
};

// a band that a search picked at a target on a fit, held to the sweep's bandwidth window alone
struct EndOutcome {
    Fit fit;
    double target_hz = 0.0;
    int band = 0;
};

// One pump code per band. Among the codes that hold every fit's sweep and every end outcome (in the
// sweep's bandwidth window), the one with the largest sweep margin; where none holds both, the one with
// the largest least margin over both among the codes that hold the sweeps, else over all codes. A band
// that no sweep reaches takes the code of the nearest band that one does.
TableChoice pump_table_from(const std::vector<Fit>& fits, const TableAim& aim, const std::vector<EndOutcome>& ends = {});

// the same margins for a given table, with the same bands marked as used
TableChoice table_margins(const std::vector<Fit>& fits, const TableAim& aim, const std::vector<int>& table,
                          const std::vector<EndOutcome>& ends = {});

}
