#include "step.hpp"

#include "plant.hpp"

#include <cmath>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace vesband {

std::vector<int> read_pump_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("pump table " + path + " cannot be read");
    std::vector<int> table(band_count, -1);
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        number++;
        auto hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        int band = 0, code = 0;
        std::string rest;
        if (!(words >> band)) {
            if (line.find_first_not_of(" \t\r") == std::string::npos)
                continue;
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not a 'band code' line");
        }
        if (!(words >> code) || (words >> rest) || band < 0 || band >= band_count || code < 0 || code > 31)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": not a 'band code' line");
        table[band] = code;
    }
    for (int band = 0; band < band_count; band++)
        if (table[band] < 0)
            throw std::runtime_error("pump table " + path + " has no code for band " + std::to_string(band));
    return table;
}

StepSetup step_setup(const Fit& fit, double target_hz, const std::vector<int>& pump_table)
{
    int band = search_band(fit, target_hz);
    return step_setup(fit, target_hz, band, pump_table.at(band));
}

StepSetup step_setup(const Fit& fit, double target_hz, int band, int pump_code)
{
    StepSetup setup;
    double ratio = target_hz / fit.reference_hz;
    setup.ratio = static_cast<int>(std::lround(ratio));
    if (std::fabs(ratio - setup.ratio) > 1e-6 || setup.ratio < 12 || setup.ratio > 24)
        throw std::runtime_error("the target must be 12 to 24 times the reference");
    if (band < 0 || band >= band_count)
        throw std::runtime_error("band " + std::to_string(band) + " is out of range");
    if (pump_code < 0 || pump_code > 31)
        throw std::runtime_error("pump code " + std::to_string(pump_code) + " is out of range");
    setup.band = band;
    setup.pump_code = pump_code;
    setup.vctrl = locked_vctrl(fit, setup.band, target_hz);
    if (!std::isfinite(setup.vctrl))
        throw std::runtime_error("band " + std::to_string(setup.band) + " does not reach the target");
    return setup;
}

void measured_start(const Fit& fit, StepSetup& setup, double vctrl, double c1, double ring_hz, double ring_vctrl)
{
    double curve_hz = fit.frequency(setup.band, ring_vctrl);
    if (!(curve_hz > 0) || !(ring_hz > 0))
        throw std::runtime_error("step: no ring frequency at the measured start");
    setup.vctrl_offset = vctrl - setup.vctrl;
    setup.c1_offset = c1 - setup.vctrl;
    setup.frequency_scale = ring_hz / curve_hz;
}

std::vector<double> model_step(const Fit& fit, const StepSetup& setup, double error, int edges)
{
    const double period = 1.0 / fit.reference_hz;
    Fit scaled = fit;
    for (double& f : scaled.bands.at(setup.band))
        f *= setup.frequency_scale;
    Plant plant(scaled);
    plant.preset(setup.vctrl + setup.vctrl_offset, setup.vctrl + setup.c1_offset);

    Controls closed;
    closed.bias_enable = true;
    closed.hold = false;
    closed.pfd_enable = true;
    closed.gear = false;
    closed.band = setup.band;
    closed.icp_code = setup.pump_code;
    closed.ratio = setup.ratio;
    closed.restart = false;
    closed.cmp_reset = true;
    plant.apply(closed);
    plant.place_divider(period + error);

    // each reference edge's own divider edge has come by half a period after it
    std::vector<double> errors;
    for (int edge = 1; edge <= edges; edge++) {
        plant.advance(edge * period);
        plant.reference_edge();
        plant.advance((edge + 0.5) * period);
        if (plant.divider_edges() != edge)
            throw std::runtime_error("step: the divider lost its count at edge " + std::to_string(edge));
        errors.push_back(plant.phase_error());
    }
    return errors;
}

}
