// Event-driven Eurilo loop

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include <verilated.h>

#include "Vlogic.h"
#include "blocks.h"
#include "case_file.h"
#include "loop.h"
#include "registers.h"

namespace {

using namespace eurilo;

class VerilatedLogic : public Logic {
public:
    // Start every flip-flop at 1. With Verilator's default of 0 an internal
    // reset that is already low never falls when rst_n falls, so the flops
    // behind it would skip their asynchronous reset.
    VerilatedLogic() : context_(std::make_unique<VerilatedContext>()) {
        context_->debug(0);
        context_->randReset(1);
        model_ = std::make_unique<Vlogic>(context_.get());
    }

    ~VerilatedLogic() override { model_->final(); }

    void eval(double time) override {
        context_->time(static_cast<uint64_t>(std::llround(time * 1e12)));
        model_->ref_clk = pins.ref_clk;
        model_->fb = pins.fb;
        model_->mon_clk = pins.mon_clk;
        model_->rst_n = pins.rst_n;
        model_->done = pins.done;
        model_->sign = pins.sign;
        model_->q = pins.q;
        model_->reg_write = pins.reg_write;
        model_->reg_addr = pins.reg_addr;
        model_->reg_wdata = pins.reg_wdata;
        model_->eval();
        pins.reg_rdata = model_->reg_rdata;
        pins.bias_en = model_->bias_en;
        pins.prescaler_en = model_->prescaler_en;
        pins.sync = model_->sync;
        pins.p = model_->p;
        pins.code = model_->code;
        pins.fine = model_->fine;
        pins.coarse = model_->coarse;
        pins.locked = model_->locked;
    }

    uint16_t read(int address, double time) {
        uint8_t held = pins.reg_addr;
        pins.reg_addr = static_cast<uint8_t>(address);
        eval(time);
        uint16_t value = pins.reg_rdata;
        pins.reg_addr = held;
        eval(time);
        return value;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlogic> model_;
};

std::string fit_path(const std::string& fits, const std::string& name) {
    if (name.size() > 5 && name.substr(name.size() - 5) == ".json")
        return name;
    return fits + "/" + name + ".json";
}

int run(int argc, char** argv) {
    std::string case_path;
    std::string out_dir = ".";
    std::string fits = "model/fits";
    for (int index = 1; index < argc; index++) {
        std::string argument = argv[index];
        if (argument == "--out" && index + 1 < argc)
            out_dir = argv[++index];
        else if (argument == "--fits" && index + 1 < argc)
            fits = argv[++index];
        else if (case_path.empty() && argument[0] != '-')
            case_path = argument;
        else
            throw std::runtime_error("usage: eurilo_event CASE [--out DIR] [--fits DIR]");
    }
    if (case_path.empty())
        throw std::runtime_error("usage: eurilo_event CASE [--out DIR] [--fits DIR]");

    std::clock_t cpu_start = std::clock();
    Case run = read_case(case_path, register_map());
    Fit fit = load_fit(fit_path(fits, run.fit));
    apply_overrides(run, fit);

    Settings settings;
    settings.period_s = run.period_ns * 1e-9;
    settings.jitter_rms_s = run.jitter_ps * 1e-12;
    settings.seed = run.seed;
    settings.reset_cycles = run.reset_cycles;

    VerilatedLogic logic;
    Loop loop(fit, settings, logic);
    loop.reference.modulation_s = run.modulation_ps * 1e-12;
    loop.reference.modulation_hz = run.modulation_hz;

    std::FILE* trace = nullptr;
    if (run.cycle_trace) {
        std::string trace_path = out_dir + "/" + run.name + ".csv";
        trace = std::fopen(trace_path.c_str(), "w");
        if (trace == nullptr)
            throw std::runtime_error("cannot write " + trace_path);
        std::fprintf(trace, "cycle,time_s,phase_error_ps,tdc_code,code,fine,coarse,p,sync,locked,"
                            "status,gain,fine_read,dco_hz,monitor,moncount,tdcmean,tdcrms\n");
    }
    std::string events_path = out_dir + "/" + run.name + ".events";
    std::FILE* events = std::fopen(events_path.c_str(), "w");
    if (events == nullptr)
        throw std::runtime_error("cannot write " + events_path);

    // The DCO phase is sampled at each reference rising edge and written with
    // the row of the cycle that the edge starts, so it is taken before any
    // code change or move at that edge
    std::FILE* phase = nullptr;
    if (run.phase_trace) {
        std::string phase_path = out_dir + "/" + run.name + ".phase";
        phase = std::fopen(phase_path.c_str(), "w");
        if (phase == nullptr)
            throw std::runtime_error("cannot write " + phase_path);
        std::fprintf(phase, "cycle,ref_offset_ps,dco_cycles,status,gain\n");
    }
    double rise_phase = 0.0;

    // Counters for the summary
    long first_locked = -1;
    long lock_drops = 0;
    long sync_rises = 0;
    long saturated = 0;
    bool was_locked = false;
    bool was_sync = false;
    uint16_t last_status = 0;
    uint16_t last_gain = 0;
    std::vector<long> state_entry(8, -1);
    std::vector<bool> written(run.writes.size(), false);
    std::vector<bool> moved(run.moves.size(), false);

    const int status_address = register_map().at("STATUS");
    const int gain_address = register_map().at("GAIN");
    const int fine_address = register_map().at("FINE");
    const int monitor_address = register_map().at("MONCTRL");
    const int count_address = register_map().at("MONCOUNT");
    const int mean_address = register_map().at("TDCMEAN");
    const int rms_address = register_map().at("TDCRMS");

    // A state trigger fires in the cycle after the one whose STATUS first
    // showed the state, plus its offset
    auto due = [&](const Trigger& trigger, long cycle) {
        if (trigger.state < 0)
            return trigger.cycle <= cycle;
        long entry = state_entry[trigger.state];
        return entry >= 0 && entry + 1 + trigger.cycle <= cycle;
    };

    loop.boundary = [&](long cycle, double time, const CycleRecord& ended) {
        Pins& pins = logic.pins;

        // Write the row of the cycle that ends here
        if (ended.cycle >= 0) {
            uint16_t status = logic.read(status_address, time);
            uint16_t gain = logic.read(gain_address, time);
            uint16_t fine_read = logic.read(fine_address, time);
            last_status = status;
            last_gain = gain;

            if (trace != nullptr) {
                uint16_t monitor = logic.read(monitor_address, time);
                uint16_t count = logic.read(count_address, time);
                int16_t mean = static_cast<int16_t>(logic.read(mean_address, time));
                uint16_t rms = logic.read(rms_address, time);
                if (ended.conversions > 0)
                    std::fprintf(trace, "%ld,%.12e,%.4f,%d,", ended.cycle, ended.ref_time,
                                 ended.conversion.interval_s * 1e12, ended.conversion.decoded);
                else
                    std::fprintf(trace, "%ld,%.12e,,,", ended.cycle, ended.ref_time);
                std::fprintf(trace, "%d,%d,%d,%d,%d,%d,%u,%u,%u,%.1f,%u,%u,%d,%u\n", ended.code, pins.fine,
                             pins.coarse, pins.p, pins.sync, pins.locked, status, gain, fine_read,
                             loop.dco.frequency(time), monitor, count, mean, rms);
            }

            if (phase != nullptr) {
                double offset = ended.ref_time - (ended.cycle + 1) * settings.period_s;
                std::fprintf(phase, "%ld,%.6f,%.9f,%u,%u\n", ended.cycle, offset * 1e12, rise_phase, status, gain);
            }

            if (ended.conversions > 0 && ended.conversion.count == 16)
                saturated++;
            if (pins.locked && first_locked < 0)
                first_locked = ended.cycle;
            if (was_locked && !pins.locked)
                lock_drops++;
            if (pins.sync && !was_sync)
                sync_rises++;
            if (state_entry[status & 7] < 0)
                state_entry[status & 7] = ended.cycle;
            was_locked = pins.locked;
            was_sync = pins.sync;
        }

        rise_phase = loop.dco.phase(time);

        // Move parameters at the start of the cycle
        for (size_t index = 0; index < run.moves.size(); index++) {
            const Move& move = run.moves[index];
            if (moved[index] || !due(move.at, cycle))
                continue;
            moved[index] = true;
            if (move.what == "dco_factor")
                loop.dco.set_factor(time, move.value);
            else if (move.what == "dtc_factor")
                loop.dtc.factor = move.value;
            else if (move.what == "dco_halt")
                loop.dco.halt(time, true);
            else if (move.what == "dco_run")
                loop.dco.halt(time, false);
            else if (move.what == "prescaler_halt")
                loop.prescaler_halt(time, true);
            else if (move.what == "prescaler_run")
                loop.prescaler_halt(time, false);
            else if (move.what == "ref_step_ps")
                loop.reference.step_s = move.value * 1e-12;
            else if (move.what == "done_drop")
                loop.done_drop_every = static_cast<long>(move.value);
            std::fprintf(events, "%ld move %s %s %g\n", cycle, move.at.text.c_str(), move.what.c_str(), move.value);
        }

        // Set up one register write for this edge
        for (size_t index = 0; index < run.writes.size(); index++) {
            const RegisterWrite& write = run.writes[index];
            if (written[index] || !due(write.at, cycle))
                continue;
            written[index] = true;
            pins.reg_write = true;
            pins.reg_addr = static_cast<uint8_t>(write.address);
            pins.reg_wdata = write.value;
            std::fprintf(events, "%ld write %s %s %u\n", cycle, write.at.text.c_str(), write.name.c_str(), write.value);
            break;
        }
    };

    loop.run(run.cycles);
    if (trace != nullptr)
        std::fclose(trace);
    if (phase != nullptr && std::fclose(phase) != 0)
        throw std::runtime_error("cannot finish the phase trace of " + run.name);
    double cpu_s = static_cast<double>(std::clock() - cpu_start) / CLOCKS_PER_SEC;

    std::fclose(events);
    long unfired = std::count(written.begin(), written.end(), false) + std::count(moved.begin(), moved.end(), false);

    std::string summary_path = out_dir + "/" + run.name + ".summary";
    std::ofstream summary(summary_path);
    if (!summary)
        throw std::runtime_error("cannot write " + summary_path);
    const Pins& pins = logic.pins;
    uint16_t alpha_used = logic.read(register_map().at("ALPHAUSED"), loop.now);
    uint16_t beta_used = logic.read(register_map().at("BETAUSED"), loop.now);
    uint16_t monitor = logic.read(monitor_address, loop.now);
    uint16_t count = logic.read(count_address, loop.now);
    int16_t mean = static_cast<int16_t>(logic.read(mean_address, loop.now));
    uint16_t rms = logic.read(rms_address, loop.now);
    summary << "case = " << run.name << "\n"
            << "corner = " << fit.corner << "\n"
            << "seed = " << run.seed << "\n"
            << "cycles = " << run.cycles << "\n"
            << "first_locked_cycle = " << first_locked << "\n"
            << "lock_drops = " << lock_drops << "\n"
            << "sync_pulses = " << sync_rises << "\n"
            << "saturated_conversions = " << saturated << "\n"
            << "ratio_reads = " << loop.mmd_ratio_reads << "\n"
            << "final_locked = " << int(pins.locked) << "\n"
            << "final_fine = " << int(pins.fine) << "\n"
            << "final_coarse = " << int(pins.coarse) << "\n"
            << "final_status = " << last_status << "\n"
            << "final_gain = " << last_gain << "\n"
            << "final_alpha_used = " << alpha_used << "\n"
            << "final_beta_used = " << beta_used << "\n"
            << "final_dco_hz = " << loop.dco.frequency(loop.now) << "\n"
            << "final_monitor = " << monitor << "\n"
            << "final_moncount = " << count << "\n"
            << "final_tdcmean = " << mean << "\n"
            << "final_tdcrms = " << rms << "\n"
            << "prescaler_rises = " << loop.prescaler_rises << "\n"
            << "dropped_conversions = " << loop.done_dropped << "\n"
            << "unfired = " << unfired << "\n";
    for (int state = 0; state < 8; state++)
        summary << "entry_" << state_names[state] << " = " << state_entry[state] << "\n";
    summary << "cpu_s = " << cpu_s << "\n";
    std::printf("%s: %ld cycles at %s, first lock %ld, %.2f s of CPU\n", run.name.c_str(), run.cycles,
                fit.corner.c_str(), first_locked, cpu_s);
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(1, argv);
    try {
        return run(argc, argv);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "eurilo_event: %s\n", error.what());
        return 2;
    }
}
