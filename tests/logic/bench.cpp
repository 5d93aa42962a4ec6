#include "loop.hpp"

#include "Vvesband_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using vesband::ClosedLoop;
using vesband::Fit;

namespace {

const uint32_t ctrl_address = 0x00;
const uint32_t ratio_address = 0x04;
const uint32_t status_address = 0x08;
const uint32_t duty_address = 0x10;
const uint32_t unknown_address = 0x14;

const double reference_hz = 250e6;
const double lock_budget = 1.5e-6;
const double lock_timeout = 2e-6;
const double window_low = 0.20;
const double window_high = 0.50;
const int dither_cycles = 64;
const double lead_low = 45.0;
const double lead_high = 90.0;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

void require(bool condition, const std::string& what)
{
    if (!condition)
        throw Failure(what);
}

std::string format(const char* pattern, double a = 0, double b = 0, double c = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

struct Status {
    bool locked;
    bool searching;
    bool cal_failed;
    bool ratio_refused;
    int band;
    int pump;
    int lock_count;
};

Status read_status(ClosedLoop& loop)
{
    uint32_t word = loop.apb_read(status_address);
    return {(word & 1u) != 0, (word & 2u) != 0, (word & 4u) != 0, (word & 8u) != 0,
            static_cast<int>((word >> 8) & 31u), static_cast<int>((word >> 16) & 31u),
            static_cast<int>((word >> 24) & 255u)};
}

std::string table_path = "benches/pump_table.txt";
std::string preset_path = "benches/preset_table.txt";

// the per-band pump table the logic was generated from
std::vector<int> pump_table()
{
    const std::string& path = table_path;
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot read " + path);
    std::vector<int> table(32, -1);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        int band = -1, code = -1;
        if (!(fields >> band >> code) || band < 0 || band > 31 || code < 0 || code > 31)
            throw Failure("garbled line in " + path + ": " + line);
        table[band] = code;
    }
    for (int code : table)
        if (code < 0)
            throw Failure(path + " does not cover every band");
    return table;
}

// the divider's restart preset per ratio that the logic's trials were generated from
std::vector<int> preset_table()
{
    std::ifstream in(preset_path);
    if (!in)
        throw Failure("cannot read " + preset_path);
    std::vector<int> table(25, -1);
    std::string line;
    while (std::getline(in, line)) {
        if (line.empty() || line[0] == '#')
            continue;
        std::istringstream fields(line);
        int ratio = -1, preset = -1;
        double low = 0, high = 0;
        if (!(fields >> ratio >> preset >> low >> high) || ratio < 12 || ratio > 24 || preset < 0 || preset > 7)
            throw Failure("garbled line in " + preset_path + ": " + line);
        table[ratio] = preset;
    }
    for (int ratio = 12; ratio <= 24; ratio++)
        if (table[ratio] < 0)
            throw Failure(preset_path + " does not cover every ratio");
    return table;
}

// every trial's lead near a ratio of 1, as the model's restart gave it, inside the specification's range
void check_leads(const ClosedLoop& loop, std::string& report)
{
    const auto& leads = loop.plant().trial_leads();
    require(leads.size() >= 5, format("%.0f trial leads", leads.size()));
    auto range = std::minmax_element(leads.begin(), leads.end());
    report += format(", leads %.1f to %.1f deg", *range.first, *range.second);
    require(*range.first >= lead_low && *range.second <= lead_high,
            format("a trial lead of %.1f to %.1f degrees", *range.first, *range.second));
}

Fit scaled(Fit fit, double factor)
{
    for (auto& band : fit.bands)
        for (double& f : band)
            f *= factor;
    return fit;
}

// runs cycles until the condition holds; the cycle count, or -1 past the limit
int run_until(ClosedLoop& loop, const std::function<bool()>& condition, int limit,
              const std::function<void()>& every = nullptr)
{
    for (int k = 0; k < limit; k++) {
        if (condition())
            return k;
        loop.cycle();
        if (every)
            every();
    }
    return condition() ? limit : -1;
}

int cycles_of(double seconds)
{
    return static_cast<int>(std::ceil(seconds * reference_hz));
}

// lock from reset with the ratio already set, checked against the budget and the band plan
double lock_from_reset(ClosedLoop& loop, const Fit& fit, int ratio, std::string& report)
{
    auto& logic = loop.ctrl();
    int waited = run_until(loop, [&] { return logic.locked != 0; }, cycles_of(lock_budget + lock_timeout));
    require(waited >= 0, "no lock");
    double lock_time = loop.time() - loop.release_time();
    double target = ratio * reference_hz;
    int expected = vesband::search_band(fit, target);

    report += format("lock %.3f us, band %.0f, vctrl %.3f V", lock_time * 1e6, logic.band, loop.vctrl());
    require(lock_time <= lock_budget, format("lock took %.3f us", lock_time * 1e6));
    require(logic.band == expected, format("band %.0f where the search at VDD/2 gives %.0f", logic.band, expected));
    require(loop.vctrl() >= window_low && loop.vctrl() <= window_high,
            format("locked control voltage %.3f V outside the window", loop.vctrl()));
    require(logic.n == ratio, format("divider ratio %.0f", logic.n));
    require(logic.icp_code == pump_table()[logic.band], format("pump code %.0f for band %.0f", logic.icp_code, logic.band));
    require(logic.dcc_enable && !logic.cal_failed && !logic.hold && logic.pfd_enable && !logic.gear,
            "controls after lock");
    check_leads(loop, report);
    return lock_time;
}

std::unique_ptr<ClosedLoop> locked_loop(const Fit& fit, int ratio, std::string& report, double input_duty = 0.5)
{
    auto loop = std::make_unique<ClosedLoop>(fit, input_duty);
    if (ratio != 24)
        require(!loop->apb_write(ratio_address, ratio), "a valid ratio answered pslverr");
    lock_from_reset(*loop, fit, ratio, report);
    return loop;
}

// lock holds, with the phase error inside the window at the end
void hold_lock(ClosedLoop& loop, int cycles)
{
    auto& logic = loop.ctrl();
    bool dropped = false;
    loop.cycles(1);
    for (int k = 0; k < cycles; k++) {
        loop.cycle();
        dropped = dropped || !logic.locked || !logic.dcc_enable;
    }
    require(!dropped, "lock dropped");
    require(std::fabs(loop.phase_error()) < 60e-12, format("phase error %.1f ps", loop.phase_error() * 1e12));
}

// cases

std::string lock_at(double ghz)
{
    std::string report;
    int ratio = static_cast<int>(std::lround(ghz * 1e9 / reference_hz));
    auto loop = locked_loop(vesband::typical_fit(), ratio, report);
    hold_lock(*loop, 200);
    auto status = read_status(*loop);
    require(status.locked && !status.searching && !status.cal_failed && status.lock_count == 1, "status after lock");
    require(status.band == loop->ctrl().band && status.pump == loop->ctrl().icp_code, "status band and pump");
    return report;
}

std::string ratio_change()
{
    std::string report;
    Fit fit = vesband::typical_fit();
    auto loop = locked_loop(fit, 24, report);
    auto& logic = loop->ctrl();
    hold_lock(*loop, 50);

    double written = loop->time();
    require(!loop->apb_write(ratio_address, 20), "ratio 20 answered pslverr");
    require(logic.n == 24, "the divider took the new ratio with the loop closed");
    int opened = run_until(*loop, [&] { return !logic.locked && !logic.dcc_enable && logic.hold; }, 4,
                           [&] { require(logic.n == 24 || logic.hold, "the divider took the new ratio with the loop closed"); });
    require(opened >= 0, "lock or spine still on 4 cycles after the write");
    bool spine = false;
    int waited = run_until(*loop, [&] { return logic.locked != 0; }, cycles_of(lock_budget + lock_timeout),
                           [&] { spine = spine || (logic.dcc_enable && !logic.locked); });
    require(waited >= 0, "no relock");
    double relock = loop->time() - written;
    report += format("; relock %.3f us, band %.0f, vctrl %.3f V", relock * 1e6, logic.band, loop->vctrl());
    require(!spine, "spine enabled before the relock");
    require(relock <= lock_budget, "relock over budget");
    require(logic.n == 20 && logic.band == vesband::search_band(fit, 5e9), "ratio or band after the relock");
    require(loop->vctrl() >= window_low && loop->vctrl() <= window_high, "control voltage after the relock");
    hold_lock(*loop, 100);
    require(read_status(*loop).lock_count == 2, "lock count");
    return report;
}

std::string loss_and_relock()
{
    std::string report;
    Fit fit = vesband::typical_fit();
    auto loop = locked_loop(fit, 24, report);
    auto& logic = loop->ctrl();
    int band = logic.band;
    hold_lock(*loop, 100);

    // a small push stays in lock
    loop->disturb_phase(30e-12);
    hold_lock(*loop, 200);
    require(read_status(*loop).lock_count == 1, "lock lost on a 30 ps push");

    loop->disturb_phase(1e-9);
    double pushed = loop->time();
    int lost = run_until(*loop, [&] { return logic.locked == 0; }, 100);
    require(lost >= 0, "lock held through a 1 ns push");
    require(!logic.dcc_enable, "spine on after the loss of lock");
    report += format("; lost %.0f cycles after a 1 ns push", lost);
    int searching = run_until(*loop, [&] { return logic.cmp_reset == 0; }, cycles_of(200e-9));
    require(searching >= 0, "no search after the loss of lock");
    bool spine = false;
    int waited = run_until(*loop, [&] { return logic.locked != 0; }, cycles_of(lock_budget + lock_timeout),
                           [&] { spine = spine || (logic.dcc_enable && !logic.locked); });
    require(waited >= 0, "no relock");
    double relock = loop->time() - pushed;
    report += format(", relock %.3f us, band %.0f", relock * 1e6, logic.band);
    require(!spine, "spine enabled before the relock");
    require(relock <= lock_budget + 0.1e-6, "relock over budget");
    require(logic.band == band, "relocked on another band");
    hold_lock(*loop, 100);
    require(read_status(*loop).lock_count == 2, "lock count");
    return report;
}

// a target that no band reaches fails after the timeout, with the spine and the lock flag held low
std::string unreachable(double factor, int ratio, int band)
{
    std::string report;
    Fit fit = scaled(vesband::typical_fit(), factor);
    ClosedLoop loop(fit);
    auto& logic = loop.ctrl();
    if (ratio != 24)
        require(!loop.apb_write(ratio_address, ratio), "a valid ratio answered pslverr");

    bool spine = false;
    double closed = -1;
    auto watch = [&] {
        spine = spine || logic.dcc_enable || logic.locked;
        if (closed < 0 && logic.pfd_enable)
            closed = loop.time();
    };
    int waited = run_until(loop, [&] { return logic.cal_failed != 0; }, cycles_of(lock_budget + 2 * lock_timeout), watch);
    require(waited >= 0, "cal_failed never set");
    require(closed > 0, "the loop never closed");
    double failed_after = loop.time() - closed;
    report += format("band %.0f, cal_failed %.3f us after closing, vctrl %.3f V", logic.band, failed_after * 1e6,
                     loop.vctrl());
    require(logic.band == band, format("search ended on band %.0f", logic.band));
    require(std::fabs(failed_after - lock_timeout) < 20e-9, "timeout is not 2 us");

    for (int k = 0; k < 200; k++) {
        loop.cycle();
        watch();
    }
    require(!spine, "spine or lock flag raised");
    require(logic.cal_failed && logic.hold && !logic.pfd_enable && !logic.gear && !logic.dcc_enable,
            "loop not held open at VDD/2");
    require(std::fabs(loop.vctrl() - fit.vdd / 2) < 5e-3, format("vctrl %.3f V while held", loop.vctrl()));
    auto status = read_status(loop);
    require(status.cal_failed && !status.locked && status.lock_count == 0, "status after the failure");
    return report;
}

std::string slow_code0()
{
    std::string report;
    Fit fit = vesband::slow_fit();
    require(vesband::search_band(fit, 6e9) == 0, "slow fit does not put 6.0 GHz on code 0");
    auto loop = locked_loop(fit, 24, report);
    require(loop->ctrl().band == 0, "not on code 0");
    hold_lock(*loop, 200);
    return report;
}

std::string reset_mid_search()
{
    std::string report;
    Fit fit = vesband::typical_fit();
    ClosedLoop loop(fit);
    auto& logic = loop.ctrl();
    loop.cycles(4);
    require(!loop.apb_write(ratio_address, 16), "ratio 16 answered pslverr");

    // into the second trial
    int strobes = 0;
    bool strobe = false;
    int waited = run_until(loop, [&] { return strobes >= 2 && logic.run; }, cycles_of(lock_budget), [&] {
        if (logic.strobe && !strobe)
            strobes++;
        strobe = logic.strobe;
    });
    require(waited >= 0, "the search never reached its second trial");
    report += format("reset at %.0f ns", loop.time() * 1e9);

    logic.rst_n = 0;
    logic.eval();
    require(!logic.run && !logic.strobe && logic.cmp_reset && logic.restart && !logic.swap, "comparator controls in reset");
    require(!logic.bias_enable && logic.hold && !logic.pfd_enable && !logic.gear && !logic.dcc_enable,
            "loop controls in reset");
    require(!logic.locked && !logic.cal_failed && logic.duty_code == 64 && logic.n == 24, "status in reset");
    loop.cycles(3);
    logic.rst_n = 1;
    logic.eval();
    double released = loop.time();

    int locked = run_until(loop, [&] { return logic.locked != 0; }, cycles_of(lock_budget + lock_timeout));
    require(locked >= 0, "no lock after the reset");
    double lock_time = loop.time() - released;
    report += format(", lock %.3f us after the release, band %.0f", lock_time * 1e6, logic.band);
    require(lock_time <= lock_budget, "lock over budget");
    require(logic.n == 24 && logic.band == vesband::search_band(fit, 6e9), "ratio or band after the reset");
    return report;
}

// duty loop: the walk, then the code's range over the last 64 cycles and the spine duty
struct DutyWalk {
    int low;
    int high;
    int before_first_step;
    double duty;
};

DutyWalk walk_duty(ClosedLoop& loop, int cycles)
{
    auto& logic = loop.ctrl();
    int start = logic.duty_code;
    int first_step = -1;
    std::vector<int> codes;
    for (int k = 0; k < cycles; k++) {
        loop.cycle();
        require(logic.dcc_enable, "spine disabled during the duty walk");
        codes.push_back(logic.duty_code);
        if (first_step < 0 && logic.duty_code != start)
            first_step = k;
    }
    auto tail = codes.end() - dither_cycles;
    double duty = 0;
    for (int k = 0; k < dither_cycles; k++) {
        loop.cycle();
        duty += loop.spine_duty();
    }
    return {*std::min_element(tail, codes.end()), *std::max_element(tail, codes.end()), first_step,
            duty / dither_cycles};
}

std::string duty_from(double input)
{
    std::string report;
    auto loop = locked_loop(vesband::typical_fit(), 24, report, input);
    auto walk = walk_duty(*loop, 800);
    uint32_t register_code = loop->apb_read(duty_address);
    report += format("; codes %.0f to %.0f over the last 64 cycles, spine duty %.2f %%", walk.low, walk.high,
                     walk.duty * 100);
    report += format(", first step %.0f cycles after the enable", walk.before_first_step + 1);
    require(walk.high - walk.low <= 1, "dither wider than one step");
    require(std::fabs(walk.duty - 0.5) <= 0.02, "spine duty outside 50 +-2 %");
    require(walk.before_first_step + 1 >= 10, "code moved within 40 ns of the enable");
    require(static_cast<int>(register_code) == loop->ctrl().duty_code, "DUTY register");
    return report;
}

std::string duty_after_relock()
{
    std::string report;
    auto loop = locked_loop(vesband::typical_fit(), 24, report, 0.4);
    auto& logic = loop->ctrl();
    auto settled = walk_duty(*loop, 800);

    require(!loop->apb_write(ctrl_address, 0x3), "relock answered pslverr");
    int dropped = run_until(*loop, [&] { return logic.dcc_enable == 0; }, 4);
    require(dropped >= 0, "spine still on 4 cycles after the relock");
    int code = logic.duty_code;
    int waited = run_until(*loop, [&] { return logic.dcc_enable != 0; }, cycles_of(lock_budget + lock_timeout),
                           [&] { require(logic.duty_code == code || logic.dcc_enable, "code moved with the spine off"); });
    require(waited >= 0, "no relock");
    int low = logic.duty_code, high = logic.duty_code;
    for (int k = 0; k < 200; k++) {
        loop->cycle();
        low = std::min<int>(low, logic.duty_code);
        high = std::max<int>(high, logic.duty_code);
    }
    auto walk = walk_duty(*loop, 400);
    report += format("; after the relock codes %.0f to %.0f, dither %.0f", low, high, walk.high - walk.low);
    report += format(", spine duty %.2f %%", walk.duty * 100);
    require(low >= settled.low - 1 && high <= settled.high + 1, "code moved away after the relock");
    require(walk.high - walk.low <= 1, "dither wider than one step");
    require(std::fabs(walk.duty - 0.5) <= 0.02, "spine duty outside 50 +-2 %");
    return report;
}

// overrides replace the search and the table; a relock with the band override on skips the search
std::string overrides()
{
    std::string report;
    auto loop = locked_loop(vesband::typical_fit(), 24, report);
    auto& logic = loop->ctrl();
    const uint32_t override_address = 0x0C;
    require(!loop->apb_write(override_address, (7u << 8) | 4u), "OVERRIDE answered pslverr");
    require(!loop->apb_write(ctrl_address, 0xF), "CTRL answered pslverr");

    bool searched = false;
    int waited = run_until(*loop, [&] { return logic.dcc_enable == 0; }, 4);
    require(waited >= 0, "no relock");
    waited = run_until(*loop, [&] { return logic.locked != 0; }, cycles_of(lock_budget + lock_timeout),
                       [&] { searched = searched || !logic.cmp_reset; });
    require(waited >= 0, "no lock on the override");
    report += format("; locked on band %.0f, pump code %.0f, vctrl %.3f V", logic.band, logic.icp_code, loop->vctrl());
    require(!searched, "searched with the band override on");
    require(logic.band == 4 && logic.icp_code == 7, "override not applied");
    auto status = read_status(*loop);
    require(status.band == 4 && status.pump == 7, "status band and pump");
    return report;
}

std::string disable_and_enable()
{
    std::string report;
    auto loop = locked_loop(vesband::typical_fit(), 24, report);
    auto& logic = loop->ctrl();
    require(!loop->apb_write(ctrl_address, 0x0), "CTRL answered pslverr");
    int off = run_until(*loop, [&] { return !logic.bias_enable && !logic.dcc_enable && !logic.locked && !logic.pfd_enable; }, 4);
    require(off >= 0, "still running 4 cycles after the disable");
    loop->cycles(100);
    require(!logic.bias_enable && !logic.dcc_enable, "turned on while disabled");

    require(!loop->apb_write(ctrl_address, 0x1), "CTRL answered pslverr");
    double enabled = loop->time();
    int waited = run_until(*loop, [&] { return logic.locked != 0; }, cycles_of(lock_budget + lock_timeout));
    require(waited >= 0, "no lock after the enable");
    double lock_time = loop->time() - enabled;
    report += format("; lock %.3f us after the enable", lock_time * 1e6);
    require(lock_time <= lock_budget, "lock over budget");
    return report;
}

// Search driven directly, with a comparator whose output is valid only while the strobe is high, as
// the latch's is. A second pass inverts faster in each cycle that ends with the strobe falling, where
// a sample would race the latch's precharge; the result must not change.
struct Trace {
    std::vector<int> restart, preset, cmp_reset, run, swap, strobe, band, open;
    int result = -1;
};

Trace direct_search(int target, const std::vector<int>& racing)
{
    Vvesband_ctrl logic;
    Trace trace;
    logic.rst_n = 0;
    logic.clk = 0;
    logic.psel = logic.penable = logic.pwrite = 0;
    logic.paddr = 0;
    logic.pwdata = 0;
    logic.faster = logic.wide = logic.duty_high = 0;
    logic.eval();
    for (int k = 0; k < 4; k++) {
        logic.clk = 1;
        logic.eval();
        logic.clk = 0;
        logic.eval();
    }
    logic.rst_n = 1;

    for (int k = 0; k < 1000 && trace.result < 0; k++) {
        bool answer = logic.band <= target;
        bool inverted = std::find(racing.begin(), racing.end(), k) != racing.end();
        logic.faster = logic.strobe && (inverted ? !answer : answer);
        logic.clk = 1;
        logic.eval();
        logic.clk = 0;
        logic.eval();
        trace.restart.push_back(logic.restart);
        trace.preset.push_back(logic.preset);
        trace.cmp_reset.push_back(logic.cmp_reset);
        trace.run.push_back(logic.run);
        trace.swap.push_back(logic.swap);
        trace.strobe.push_back(logic.strobe);
        trace.band.push_back(logic.band);
        trace.open.push_back(logic.hold && !logic.pfd_enable && logic.bias_enable);
        if (logic.pfd_enable)
            trace.result = logic.band;
    }
    require(trace.result >= 0, "the loop never closed");
    return trace;
}

// every trial against its edges: reset in steps 0 and 1, runs [2, 2 + length) and [3 + length,
// 3 + 2 length), swap from the gap, strobe from 3 + 2 length
int check_trials(const Trace& trace, std::string& report)
{
    const int lengths[5] = {11, 8, 6, 5, 5};
    // trials start two cycles before the comparator leaves reset
    std::vector<int> starts;
    for (size_t k = 2; k < trace.cmp_reset.size(); k++)
        if (!trace.cmp_reset[k] && trace.cmp_reset[k - 1])
            starts.push_back(static_cast<int>(k) - 2);
    require(starts.size() == 5, format("%.0f trials", starts.size()));

    int total = 0;
    for (int trial = 0; trial < 5; trial++) {
        int length = lengths[trial];
        int strobe_step = 3 + 2 * length;
        int last = strobe_step + 3;
        int t0 = starts[trial];
        for (int step = 0; step <= last; step++) {
            size_t k = static_cast<size_t>(t0 + step);
            require(k < trace.run.size(), "trace ends inside a trial");
            bool run = (step >= 2 && step < 2 + length) || (step >= 3 + length && step < strobe_step);
            bool reset = step < 2 || step > strobe_step + 2;
            bool strobe = step >= strobe_step && step <= strobe_step + 2;
            bool swap = step >= 2 + length;
            bool restart = step == 0;
            if (trace.run[k] != run || trace.cmp_reset[k] != reset || trace.strobe[k] != strobe ||
                trace.swap[k] != swap || trace.restart[k] != restart)
                throw Failure(format("trial %.0f step %.0f: run, reset, strobe, swap or restart wrong", trial, step));
            require(trace.band[k] == trace.band[static_cast<size_t>(t0)], "band moved inside a trial");
            require(trace.preset[k] == preset_table()[24], format("preset %.0f in a trial at ratio 24", trace.preset[k]));
            require(trace.open[k], "loop not held open with the pump idle during a trial");
        }
        require(trace.band[static_cast<size_t>(t0)] != 0, "a trial at code 0");
        total += last + 1;
    }
    // the loop closes from preset 0
    size_t closing = 0;
    for (size_t k = 1; k < trace.open.size() && !closing; k++)
        if (!trace.open[k] && trace.open[k - 1])
            closing = k;
    require(closing > 0, "the loop never closed");
    for (size_t k = closing - 1; k < trace.restart.size() && trace.restart[k]; k++)
        require(trace.preset[k] == 0, "the loop-closing restart is not from preset 0");
    report += format("5 trials in %.0f cycles", total);
    return total;
}

std::string direct(int target)
{
    std::string report;
    auto clean = direct_search(target, {});
    check_trials(clean, report);

    std::vector<int> racing;
    for (size_t k = 1; k < clean.strobe.size(); k++)
        if (clean.strobe[k - 1] && !clean.strobe[k])
            racing.push_back(static_cast<int>(k));
    auto raced = direct_search(target, racing);
    report += format(", result %.0f, with the racing samples inverted %.0f", clean.result, raced.result);
    require(clean.result == target, "wrong result");
    require(raced.result == target, "a racing sample was used");
    return report;
}

// each ratio's trials restart the divider from the table's preset, the loop closes from preset 0, and
// the model's trials see leads inside the range
std::string trial_presets()
{
    std::string report;
    auto table = preset_table();
    double low = 360, high = -360;
    for (int ratio = 12; ratio <= 24; ratio++) {
        ClosedLoop loop(vesband::typical_fit());
        auto& logic = loop.ctrl();
        if (ratio != 24)
            require(!loop.apb_write(ratio_address, ratio), "a valid ratio answered pslverr");
        int releases = 0;
        bool closed_from_zero = false;
        bool was_restart = logic.restart;
        int waited = run_until(loop, [&] { return logic.pfd_enable != 0; }, 1000, [&] {
            if (was_restart && !logic.restart) {
                int want = logic.pfd_enable ? 0 : table[ratio];
                require(logic.preset == want, format("ratio %.0f: a release from preset %.0f, not %.0f", ratio,
                                                     logic.preset, want));
                if (logic.pfd_enable)
                    closed_from_zero = true;
                else
                    releases++;
            }
            was_restart = logic.restart;
        });
        require(waited >= 0 && closed_from_zero, format("ratio %.0f: the loop never closed", ratio));
        require(releases == 5, format("ratio %.0f: %.0f trial releases", ratio, releases));
        require(logic.preset == 0, format("ratio %.0f: preset %.0f with the loop closed", ratio, logic.preset));
        for (double lead : loop.plant().trial_leads()) {
            low = std::min(low, lead);
            high = std::max(high, lead);
        }
        require(loop.plant().trial_leads().size() == 5, format("ratio %.0f: %.0f trial leads", ratio,
                                                              loop.plant().trial_leads().size()));
    }
    report += format("ratios 12 to 24, leads %.1f to %.1f deg", low, high);
    require(low >= lead_low && high <= lead_high, "a trial lead outside 45 to 90 degrees");
    return report;
}

// a refused write answers pslverr and leaves the running loop alone
std::string refused_write(uint32_t address, uint32_t data)
{
    std::string report;
    auto loop = locked_loop(vesband::typical_fit(), 24, report);
    auto& logic = loop->ctrl();
    hold_lock(*loop, 50);
    int band = logic.band;

    require(loop->apb_write(address, data), "no pslverr");
    require(!loop->apb_write(ctrl_address, 0x1), "a CTRL write after it answered pslverr");
    hold_lock(*loop, 300);
    auto status = read_status(*loop);
    require(status.lock_count == 1 && logic.band == band && logic.n == 24, "the loop moved");
    require(loop->apb_read(ratio_address) == 24, "RATIO reads back changed");
    if (address == ratio_address)
        require(status.ratio_refused, "ratio_refused not set");
    else
        require(!status.ratio_refused, "ratio_refused set by another address");
    report += "; pslverr, lock held 300 cycles";
    return report;
}

}

int main(int argc, char** argv)
{
    Verilated::commandArgs(argc, argv);
    if (argc > 1 && argv[1][0] != '+')
        table_path = argv[1];
    if (argc > 2 && argv[2][0] != '+')
        preset_path = argv[2];

    struct Case {
        std::string name;
        std::function<std::string()> run;
    };
    const std::vector<Case> cases = {
        {"search_edges_22", [] { return direct(22); }},
        {"search_result_31", [] { return direct(31); }},
        {"search_result_0", [] { return direct(0); }},
        {"trial_presets", trial_presets},
        {"lock_3g0", [] { return lock_at(3.0); }},
        {"lock_6g0", [] { return lock_at(6.0); }},
        {"ratio_change_locked", ratio_change},
        {"loss_and_relock", loss_and_relock},
        {"target_above_bank", [] { return unreachable(0.6, 24, 0); }},
        {"target_below_bank", [] { return unreachable(1.8, 12, 31); }},
        {"slow_6g0_code0", slow_code0},
        {"reset_mid_search", reset_mid_search},
        {"duty_from_40", [] { return duty_from(0.40); }},
        {"duty_from_60", [] { return duty_from(0.60); }},
        {"duty_after_relock", duty_after_relock},
        {"band_and_pump_override", overrides},
        {"disable_and_enable", disable_and_enable},
        {"ratio_11_refused", [] { return refused_write(ratio_address, 11); }},
        {"ratio_25_refused", [] { return refused_write(ratio_address, 25); }},
        {"unknown_address", [] { return refused_write(unknown_address, 1); }},
    };

    int failures = 0;
    for (const auto& test : cases) {
        std::string result;
        bool passed = false;
        try {
            result = test.run();
            passed = true;
        } catch (const std::exception& error) {
            result = error.what();
        }
        failures += passed ? 0 : 1;
        std::printf("%-22s %s: %s\n", test.name.c_str(), passed ? "pass" : "FAIL", result.c_str());
        std::fflush(stdout);
    }

    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", cases.size());
    return 0;
}
