// Block models of the event-driven loop

#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

namespace eurilo {

// Corner fit, in seconds and hertz
struct Fit {
    std::string corner;
    std::string source;

    std::vector<double> band_fine0_hz;
    std::vector<double> band_fine255_hz;
    double coarse_tau_s = 0.0;
    double fine_tau_s = 0.0;
    double powerup_tau_s = 0.0;
    double powerup_offset_hz = 0.0;
    double start_delay_s = 0.0;

    double dtc_offset_s = 0.0;
    double dtc_step_s = 0.0;
    std::vector<double> dtc_inl_s;

    std::vector<double> tdc_thresholds_s;  // 16 rising thresholds, each side alike
    double tdc_done_delay_s = 0.0;
    double tdc_done_width_s = 0.0;

    double pfd_reset_delay_s = 0.0;
    int mmd_read_edge = 8;
    double mmd_fb_delay_s = 0.0;
};

Fit load_fit(const std::string& path);

// Uniform TDC thresholds for a step
std::vector<double> uniform_thresholds(double step_s);

// Parabola or S-shaped INL of a given peak over the 128 codes
std::vector<double> shaped_inl(const std::string& shape, double peak_s);

// LC oscillator with first-order settling after each code change. The
// frequency is the target plus three decaying parts (coarse, fine and
// power-up), each with its own time constant, so a fine change never
// hurries the tail of an earlier coarse step.
class Dco {
public:
    explicit Dco(const Fit& fit);

    double target_hz(int coarse, int fine) const;

    void power(double time, bool on);
    void halt(double time, bool halted);
    void set_codes(double time, int coarse, int fine);
    void set_factor(double time, double factor);

    bool running(double time) const;
    double phase(double time) const;       // cycles since time zero
    double frequency(double time) const;   // 0 when stopped
    double edge_time(double cycles) const; // infinity when stopped

    // Counts every change, so cached edge times can tell they are stale
    uint64_t version() const { return version_; }

private:
    const Fit& fit_;
    bool powered_ = false;
    bool halted_ = false;
    int coarse_ = 16;
    int fine_ = 128;
    double factor_ = 1.0;

    // Segment since the last change. Before start the phase is frozen.
    bool segment_running_ = false;
    double start_ = 0.0;
    double phase0_ = 0.0;
    double target_ = 0.0;
    double coarse_part_ = 0.0;
    double fine_part_ = 0.0;
    double powerup_part_ = 0.0;
    uint64_t version_ = 0;

    void rebase(double time);
    void begin_running(double time);
};

// DTC delay for a code, scaled by a supply and temperature factor
class Dtc {
public:
    explicit Dtc(const Fit& fit) : fit_(fit) {}
    double delay(int code) const;
    double factor = 1.0;

private:
    const Fit& fit_;
};

// TDC thermometer conversion of the interval fb minus DTC output
struct Conversion {
    double interval_s = 0.0;
    int count = 0;
    bool sign = false;
    uint16_t q = 0;
    int decoded = 0;  // sign x (2 count + 1), half steps
};

class Tdc {
public:
    explicit Tdc(const Fit& fit) : fit_(fit) {}
    Conversion convert(double interval_s) const;

private:
    const Fit& fit_;
};

// Reference rising edges with seeded Gaussian jitter, an optional
// sinusoidal phase modulation and phase steps
class Reference {
public:
    Reference(double period_s, double jitter_rms_s, uint64_t seed);
    double rising(long cycle);
    double falling(long cycle) const;
    double period() const { return period_s_; }

    double modulation_s = 0.0;
    double modulation_hz = 0.0;
    double step_s = 0.0;

private:
    double period_s_;
    double jitter_rms_s_;
    std::mt19937_64 generator_;
    long last_cycle_ = -1;
    double last_time_ = 0.0;
    double gaussian();
};

}  // namespace eurilo
