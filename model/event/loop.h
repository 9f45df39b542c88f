// Event-driven loop around the logic

#pragma once

#include <cstdint>
#include <functional>
#include <queue>
#include <vector>

#include "blocks.h"

namespace eurilo {

// Ports of eurilo_logic
struct Pins {
    bool ref_clk = false;
    bool fb = false;
    bool mon_clk = false;
    bool rst_n = false;
    bool done = false;
    bool sign = false;
    uint16_t q = 0;
    bool reg_write = false;
    uint8_t reg_addr = 0;
    uint16_t reg_wdata = 0;

    uint16_t reg_rdata = 0;
    bool bias_en = false;
    bool prescaler_en = false;
    bool sync = false;
    uint8_t p = 0;
    uint8_t code = 0;
    uint8_t fine = 0;
    uint8_t coarse = 0;
    bool locked = false;
};

class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(double time) = 0;
    Pins pins;
};

struct Settings {
    double period_s = 10e-9;
    double jitter_rms_s = 0.0;
    uint64_t seed = 1;
    int reset_cycles = 4;
};

// What happened in one reference cycle, from its rising edge to the next
struct CycleRecord {
    long cycle = -1;
    double ref_time = 0.0;
    int code = 0;
    int conversions = 0;
    Conversion conversion;
    int fb_edges = 0;
};

class Loop {
public:
    Loop(const Fit& fit, const Settings& settings, Logic& logic);

    // Called before each reference rising edge, with the record of the
    // cycle that ends there (cycle -1 before the first edge). It may set
    // register writes and move parameters for the cycle that starts.
    std::function<void(long cycle, double time, const CycleRecord& ended)> boundary;

    void run(long cycles);

    // Evaluate the logic and pass its outputs to the blocks
    void evaluate(double time);

    // Stop or restart the prescaler alone, as a stuck divider or buffer
    void prescaler_halt(double time, bool halted);

    Dco dco;
    Dtc dtc;
    Tdc tdc;
    Reference reference;

    double now = 0.0;
    long mmd_ratio_reads = 0;
    long prescaler_rises = 0;

    // Leave out done on every Nth conversion from now on (0 keeps every one)
    long done_drop_every = 0;
    long done_dropped = 0;

private:
    enum class Kind { ref_rise, ref_fall, reset_release, dtc_out, fb_rise, fb_fall, pfd_clear, done_rise, done_fall };

    struct Event {
        double time;
        uint64_t order;
        Kind kind;
        long cycle;
        uint64_t tag;
        Conversion conversion;
        bool operator>(const Event& other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    const Fit& fit_;
    Settings settings_;
    Logic& logic_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    uint64_t order_ = 0;
    Pins applied_;
    CycleRecord record_;

    // MMD: edges counted from the base edge, ratio read late in the period
    int64_t mmd_base_ = 0;
    int mmd_ratio_ = 0;
    bool mmd_held_ = false;
    int64_t mmd_next_ = 0;
    uint64_t fb_generation_ = 0;
    uint64_t cached_version_ = UINT64_MAX;
    int64_t cached_index_ = -1;
    double cached_time_ = 0.0;

    // Prescaler: the output toggles every 16 DCO edges while enabled
    static constexpr int prescaler_half_ = 16;
    bool prescaler_on_ = false;
    bool prescaler_halted_ = false;
    int64_t prescaler_next_ = 0;
    uint64_t prescaler_cached_version_ = UINT64_MAX;
    int64_t prescaler_cached_index_ = -1;
    double prescaler_cached_time_ = 0.0;

    // PFD
    bool up_set_ = false;
    bool dn_set_ = false;
    bool pfd_clearing_ = false;
    double up_time_ = 0.0;
    double dn_time_ = 0.0;
    uint64_t done_tag_ = 0;
    long drop_counter_ = 0;
    bool converted_ = false;
    Conversion early_conversion_;
    Conversion late_conversion_;

    void schedule(double time, Kind kind, long cycle = 0, uint64_t tag = 0, const Conversion& conversion = {});
    double mmd_edge_time();
    void mmd_edge(int64_t index, double time);
    void mmd_plan_next(int64_t index);
    void mmd_sync(double time, bool sync);
    double prescaler_edge_time();
    void prescaler_edge(double time);
    void prescaler_enable(double time, bool on);
    void pfd_edge(double time, bool reference_side);
    bool handle(const Event& event, long cycles);
};

}  // namespace eurilo
