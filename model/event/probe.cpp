// Block model probe

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "blocks.h"
#include "case_file.h"
#include "loop.h"
#include "registers.h"

namespace {

using namespace eurilo;

// Logic with constant outputs that logs every fb and done edge. The ratio
// can step on each fb edge to show when the MMD reads it.
class FixedLogic : public Logic {
public:
    std::vector<int> ratios;
    long sync_from = -1;
    long sync_until = -1;
    long prescaler_from = -1;
    long prescaler_until = -1;
    std::vector<double> mon_rises;
    std::vector<double> prescaler_changes;
    std::vector<double> fb_times;
    std::vector<int> fb_ratios;
    std::vector<double> done_times;
    std::vector<int> done_codes;
    std::vector<double> sync_rises;
    std::vector<double> sync_releases;
    long ref_edges = 0;

    void eval(double time) override {
        pins.bias_en = true;
        pins.coarse = coarse;
        pins.fine = fine;
        pins.code = code;
        if (ratios.empty())
            pins.p = static_cast<uint8_t>(ratio - 16);

        if (pins.ref_clk && !last_ref_) {
            bool sync = ref_edges >= sync_from && ref_edges < sync_until;
            if (pins.sync && !sync)
                sync_releases.push_back(time);
            if (!pins.sync && sync)
                sync_rises.push_back(time);
            pins.sync = sync;
            bool prescaler = ref_edges >= prescaler_from && ref_edges < prescaler_until;
            if (prescaler != pins.prescaler_en)
                prescaler_changes.push_back(time);
            pins.prescaler_en = prescaler;
            ref_edges++;
        }
        if (pins.mon_clk && !last_mon_)
            mon_rises.push_back(time);
        if (pins.fb && !last_fb_) {
            fb_times.push_back(time);
            if (!ratios.empty())
                pins.p = static_cast<uint8_t>(ratios[fb_times.size() % ratios.size()] - 16);
            fb_ratios.push_back(16 + pins.p);
        }
        if (pins.done && !last_done_) {
            done_times.push_back(time);
            done_codes.push_back((pins.sign ? 1 : -1) * __builtin_popcount(pins.q));
        }
        last_ref_ = pins.ref_clk;
        last_fb_ = pins.fb;
        last_done_ = pins.done;
        last_mon_ = pins.mon_clk;
    }

    int coarse = 16;
    int fine = 128;
    int code = 0;
    int ratio = 29;

private:
    bool last_ref_ = false;
    bool last_fb_ = false;
    bool last_done_ = false;
    bool last_mon_ = false;
};

std::map<std::string, double> options(int argc, char** argv, int first) {
    std::map<std::string, double> values;
    for (int index = first; index < argc; index++) {
        std::string argument = argv[index];
        size_t equals = argument.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error("key=value expected, got " + argument);
        values[argument.substr(0, equals)] = std::stod(argument.substr(equals + 1));
    }
    return values;
}

double option(const std::map<std::string, double>& values, const std::string& key, double fallback) {
    auto found = values.find(key);
    return found == values.end() ? fallback : found->second;
}

// Count DCO periods between fb edges at fixed codes
int probe_mmd(const Fit& fit, const std::map<std::string, double>& values) {
    FixedLogic logic;
    logic.coarse = static_cast<int>(option(values, "coarse", 16));
    logic.fine = static_cast<int>(option(values, "fine", 128));
    int first = static_cast<int>(option(values, "ratio", 29));
    int second = static_cast<int>(option(values, "ratio_next", first));
    logic.ratios = {first, second};

    Settings settings;
    settings.reset_cycles = 1;
    Loop loop(fit, settings, logic);
    loop.run(static_cast<long>(option(values, "cycles", 40)));

    // Skip the edges inside the power-up transient
    size_t start = 10;
    if (logic.fb_times.size() < start + 3)
        throw std::runtime_error("too few fb edges");
    for (size_t edge = start; edge + 1 < logic.fb_times.size(); edge++) {
        double periods = loop.dco.phase(logic.fb_times[edge + 1] - fit.mmd_fb_delay_s)
                         - loop.dco.phase(logic.fb_times[edge] - fit.mmd_fb_delay_s);
        std::printf("interval %zu: ratio_set = %d periods = %.6f\n", edge, logic.fb_ratios[edge], periods);
    }
    return 0;
}

// Time the first fb edge after an MMD restart
int probe_sync(const Fit& fit, const std::map<std::string, double>& values) {
    FixedLogic logic;
    logic.ratio = static_cast<int>(option(values, "ratio", 29));
    logic.sync_from = static_cast<long>(option(values, "sync_from", 20));
    logic.sync_until = static_cast<long>(option(values, "sync_until", 22));

    Settings settings;
    settings.reset_cycles = 1;
    Loop loop(fit, settings, logic);
    loop.run(logic.sync_until + 10);
    if (logic.sync_releases.empty())
        throw std::runtime_error("sync was never released");

    double rise = logic.sync_rises.front();
    double release = logic.sync_releases.front();
    double first = 0.0;
    long held_edges = 0;
    for (double time : logic.fb_times) {
        if (time > release) {
            first = time;
            break;
        }
        if (time > rise + fit.mmd_fb_delay_s)
            held_edges++;
    }
    double periods = loop.dco.phase(first - fit.mmd_fb_delay_s) - loop.dco.phase(release);
    std::printf("fb_edges_while_held = %ld\n", held_edges);
    std::printf("periods_after_release = %.6f\n", periods);
    return 0;
}

int probe_dtc(const Fit& fit, const std::map<std::string, double>& values) {
    Dtc dtc(fit);
    dtc.factor = option(values, "factor", 1.0);
    int code = static_cast<int>(option(values, "code", 0));
    std::printf("delay_ps = %.6f\n", dtc.delay(code) * 1e12);
    return 0;
}

int probe_tdc(const Fit& fit, const std::map<std::string, double>& values) {
    Tdc tdc(fit);
    Conversion conversion = tdc.convert(option(values, "interval_ps", 0.0) * 1e-12);
    std::printf("count = %d\nsign = %d\nq = %u\ndecoded = %d\n", conversion.count, int(conversion.sign),
                conversion.q, conversion.decoded);
    return 0;
}

// Frequency after a code step, sampled at given delays
int probe_settle(const Fit& fit, const std::map<std::string, double>& values) {
    Dco dco(fit);
    int coarse = static_cast<int>(option(values, "coarse", 16));
    int fine = static_cast<int>(option(values, "fine", 128));
    int coarse_to = static_cast<int>(option(values, "coarse_to", coarse));
    int fine_to = static_cast<int>(option(values, "fine_to", fine));
    double step_time = option(values, "step_ns", 2000.0) * 1e-9;
    double after = option(values, "after_ns", 0.0) * 1e-9;

    dco.set_codes(0.0, coarse, fine);
    dco.power(0.0, true);
    std::printf("start_hz = %.3f\n", dco.frequency(fit.start_delay_s));
    std::printf("before_hz = %.3f\n", dco.frequency(step_time));
    dco.set_codes(step_time, coarse_to, fine_to);
    std::printf("final_hz = %.3f\n", dco.target_hz(coarse_to, fine_to));
    std::printf("after_hz = %.3f\n", dco.frequency(step_time + after));

    // Phase check against a numerical integral of the frequency
    double span = option(values, "span_ns", 50.0) * 1e-9;
    const int steps = 200000;
    double sum = 0.0;
    for (int index = 0; index < steps; index++)
        sum += dco.frequency(step_time + (index + 0.5) * span / steps) * span / steps;
    std::printf("phase_cycles = %.9f\n", dco.phase(step_time + span) - dco.phase(step_time));
    std::printf("integral_cycles = %.9f\n", sum);
    double edge = dco.edge_time(std::ceil(dco.phase(step_time + span)));
    std::printf("edge_phase_error = %.3e\n", dco.phase(edge) - std::ceil(dco.phase(step_time + span)));
    return 0;
}

// Conversions of a free-running loop with the DCO halted part way
int probe_halt(const Fit& fit, const std::map<std::string, double>& values) {
    FixedLogic logic;
    logic.ratio = static_cast<int>(option(values, "ratio", 29));
    Settings settings;
    settings.reset_cycles = 1;
    Loop loop(fit, settings, logic);
    long halt_cycle = static_cast<long>(option(values, "halt_cycle", 20));
    loop.boundary = [&](long cycle, double time, const CycleRecord&) {
        if (cycle == halt_cycle)
            loop.dco.halt(time, true);
    };
    loop.run(halt_cycle + 20);
    double halt_time = (halt_cycle + 1) * settings.period_s;
    long after = 0;
    for (double time : logic.fb_times)
        if (time > halt_time + fit.mmd_fb_delay_s)
            after++;
    std::printf("fb_edges = %zu\nfb_edges_after_halt = %ld\n", logic.fb_times.size(), after);
    return 0;
}

// done after the DCO halts, when the DTC edge is the only one
int probe_done(const Fit& fit, const std::map<std::string, double>& values) {
    FixedLogic logic;
    logic.code = static_cast<int>(option(values, "code", 0));
    Settings settings;
    settings.reset_cycles = 1;
    Loop loop(fit, settings, logic);
    long halt_cycle = static_cast<long>(option(values, "halt_cycle", 20));
    double halt_time = 0.0;
    loop.boundary = [&](long cycle, double time, const CycleRecord&) {
        if (cycle == halt_cycle) {
            halt_time = time;
            loop.dco.halt(time, true);
        }
    };
    loop.run(halt_cycle + 10);

    // The DTC edge of the halt cycle starts the last conversion
    size_t last = logic.done_times.size();
    for (size_t index = 0; index < logic.done_times.size(); index++)
        if (logic.done_times[index] > halt_time) {
            last = index;
            break;
        }
    long after = static_cast<long>(logic.done_times.size() - last);
    std::printf("done_edges_after_halt = %ld\n", after);
    if (after > 0) {
        double earlier = halt_time + loop.dtc.delay(logic.code);
        std::printf("done_after_dtc_ps = %.3f\n", (logic.done_times[last] - earlier) * 1e12);
        std::printf("done_code = %d\n", logic.done_codes[last]);
    }
    return 0;
}

// Prescaler edges at fixed codes, enabled for a span of reference cycles
// and optionally halted part way
int probe_prescaler(const Fit& fit, const std::map<std::string, double>& values) {
    FixedLogic logic;
    logic.coarse = static_cast<int>(option(values, "coarse", 16));
    logic.fine = static_cast<int>(option(values, "fine", 128));
    logic.prescaler_from = static_cast<long>(option(values, "enable_from", 40));
    logic.prescaler_until = static_cast<long>(option(values, "enable_until", 80));
    long halt_cycle = static_cast<long>(option(values, "halt_cycle", -1));
    Settings settings;
    settings.reset_cycles = 1;
    Loop loop(fit, settings, logic);
    double halt_time = 0.0;
    loop.boundary = [&](long cycle, double time, const CycleRecord&) {
        if (cycle == halt_cycle) {
            loop.prescaler_halt(time, true);
            halt_time = time;
        }
    };
    loop.run(logic.prescaler_until + 20);
    if (logic.prescaler_changes.size() != 2)
        throw std::runtime_error("the prescaler was not enabled and disabled once");

    double enabled = logic.prescaler_changes[0];
    double disabled = logic.prescaler_changes[1];
    long after_disable = 0;
    long after_halt = 0;
    double shortest = 1e9;
    double longest = 0.0;
    for (size_t index = 0; index < logic.mon_rises.size(); index++) {
        double time = logic.mon_rises[index];
        if (time > disabled)
            after_disable++;
        if (halt_cycle >= 0 && time > halt_time)
            after_halt++;
        if (index > 0) {
            double periods = loop.dco.phase(time) - loop.dco.phase(logic.mon_rises[index - 1]);
            shortest = std::min(shortest, periods);
            longest = std::max(longest, periods);
        }
    }
    std::printf("rises = %zu\nrises_after_disable = %ld\nrises_after_halt = %ld\n", logic.mon_rises.size(),
                after_disable, after_halt);
    if (!logic.mon_rises.empty())
        std::printf("periods_to_first = %.6f\n", loop.dco.phase(logic.mon_rises.front()) - loop.dco.phase(enabled));
    if (logic.mon_rises.size() > 1)
        std::printf("periods_min = %.6f\nperiods_max = %.6f\n", shortest, longest);
    std::printf("dco_hz = %.3f\n", loop.dco.frequency(disabled));
    std::printf("mon_clk_at_end = %d\n", int(logic.pins.mon_clk));
    return 0;
}

// Jitter of the reference edges
int probe_reference(const std::map<std::string, double>& values) {
    double period = 10e-9;
    Reference reference(period, option(values, "jitter_ps", 0.5) * 1e-12,
                        static_cast<uint64_t>(option(values, "seed", 1)));
    reference.modulation_s = option(values, "modulation_ps", 0.0) * 1e-12;
    reference.modulation_hz = option(values, "modulation_hz", 0.0);
    long cycles = static_cast<long>(option(values, "cycles", 10000));
    double peak = 0.0;
    double sum = 0.0;
    double squares = 0.0;
    for (long cycle = 0; cycle < cycles; cycle++) {
        double offset = reference.rising(cycle) - (cycle + 1) * period;
        if (cycle < 3)
            std::printf("offset_%ld_ps = %.9f\n", cycle, offset * 1e12);
        sum += offset;
        squares += offset * offset;
        peak = std::max(peak, std::fabs(offset));
    }
    std::printf("peak_ps = %.6f\n", peak * 1e12);
    double mean = sum / cycles;
    std::printf("mean_ps = %.6f\nrms_ps = %.6f\n", mean * 1e12, std::sqrt(squares / cycles - mean * mean) * 1e12);
    return 0;
}

// Parse a case file and list what it asks for
int probe_case(const std::string& path) {
    Case run = read_case(path, register_map());
    std::printf("name = %s\nfit = %s\ncycles = %ld\nseed = %llu\n", run.name.c_str(), run.fit.c_str(), run.cycles,
                static_cast<unsigned long long>(run.seed));
    for (const RegisterWrite& write : run.writes)
        std::printf("write = %s %s %d %u\n", write.at.text.c_str(), write.name.c_str(), write.address, write.value);
    for (const Move& move : run.moves)
        std::printf("move = %s %s %g\n", move.at.text.c_str(), move.what.c_str(), move.value);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        if (argc < 3)
            throw std::runtime_error("usage: eurilo_probe FIT mmd|sync|dtc|tdc|settle|halt|done|prescaler|reference [key=value ...]"
                                     " or eurilo_probe case CASE_FILE");
        if (std::string(argv[1]) == "case")
            return probe_case(argv[2]);
        if (std::string(argv[2]) == "reference")
            return probe_reference(options(argc, argv, 3));
        Fit fit = load_fit(argv[1]);
        std::string command = argv[2];
        std::map<std::string, double> values = options(argc, argv, 3);
        if (values.count("tdc_step_ps"))
            fit.tdc_thresholds_s = uniform_thresholds(values["tdc_step_ps"] * 1e-12);
        if (values.count("inl_parabola_ps"))
            fit.dtc_inl_s = shaped_inl("parabola", values["inl_parabola_ps"] * 1e-12);
        if (command == "mmd")
            return probe_mmd(fit, values);
        if (command == "sync")
            return probe_sync(fit, values);
        if (command == "dtc")
            return probe_dtc(fit, values);
        if (command == "tdc")
            return probe_tdc(fit, values);
        if (command == "settle")
            return probe_settle(fit, values);
        if (command == "halt")
            return probe_halt(fit, values);
        if (command == "done")
            return probe_done(fit, values);
        if (command == "prescaler")
            return probe_prescaler(fit, values);
        throw std::runtime_error("unknown command " + command);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "eurilo_probe: %s\n", error.what());
        return 2;
    }
}
