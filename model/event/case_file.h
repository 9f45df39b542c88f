// Case files of the event-driven loop

#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "blocks.h"

namespace eurilo {

// A cycle number, or the first cycle in a STATUS state plus an offset
struct Trigger {
    long cycle = 0;
    int state = -1;
    std::string text;
};

struct RegisterWrite {
    Trigger at;
    std::string name;
    int address = 0;
    uint16_t value = 0;
};

struct Move {
    Trigger at;
    std::string what;
    double value = 0.0;
};

struct Case {
    std::string name;
    std::string fit = "tt";
    long cycles = 1000;
    uint64_t seed = 1;
    double jitter_ps = 0.0;
    double period_ns = 10.0;
    int reset_cycles = 4;
    double modulation_ps = 0.0;
    double modulation_hz = 0.0;
    bool cycle_trace = true;
    bool phase_trace = false;

    // Overrides of the fit
    double dtc_full_scale_ps = 0.0;
    double tdc_step_ps = 0.0;
    std::string inl_shape;
    double inl_peak_ps = 0.0;

    std::vector<RegisterWrite> writes;
    std::vector<Move> moves;
};

// STATUS state names, in code order
extern const char* const state_names[8];

Case read_case(const std::string& path, const std::map<std::string, int>& registers);

// Apply the overrides of a case to a fit
void apply_overrides(const Case& run, Fit& fit);

}  // namespace eurilo
