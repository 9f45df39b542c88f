// Block models of the event-driven loop

#include "blocks.h"

#include <cmath>
#include <fstream>
#include <limits>
#include <sstream>
#include <stdexcept>

#include "json.h"

namespace eurilo {

namespace {

const double pi = 3.14159265358979323846;

double decay(double part, double elapsed, double tau) {
    return part * std::exp(-elapsed / tau);
}

double integral(double part, double elapsed, double tau) {
    return part * tau * -std::expm1(-elapsed / tau);
}

}  // namespace

Fit load_fit(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read fit " + path);
    std::stringstream text;
    text << file.rdbuf();
    json::Value root = json::parse(text.str());

    Fit fit;
    fit.corner = root["corner"].text;
    fit.source = root["source"].text;

    const json::Value& dco = root["dco"];
    fit.band_fine0_hz = dco["band_fine0_hz"].as_numbers();
    fit.band_fine255_hz = dco["band_fine255_hz"].as_numbers();
    fit.coarse_tau_s = dco["coarse_tau_s"].as_number();
    fit.fine_tau_s = dco["fine_tau_s"].as_number();
    fit.powerup_tau_s = dco["powerup_tau_s"].as_number();
    fit.powerup_offset_hz = dco["powerup_offset_hz"].as_number();
    fit.start_delay_s = dco["start_delay_s"].as_number();
    if (fit.band_fine0_hz.size() != 32 || fit.band_fine255_hz.size() != 32)
        throw std::runtime_error(path + ": the band tables need 32 entries");

    const json::Value& dtc = root["dtc"];
    fit.dtc_offset_s = dtc["offset_s"].as_number();
    fit.dtc_step_s = dtc["step_s"].as_number();
    fit.dtc_inl_s = dtc["inl_s"].as_numbers();
    if (fit.dtc_inl_s.size() != 128)
        throw std::runtime_error(path + ": the INL table needs 128 entries");

    const json::Value& tdc = root["tdc"];
    if (tdc["thresholds_s"].is_null())
        fit.tdc_thresholds_s = uniform_thresholds(tdc["step_s"].as_number());
    else
        fit.tdc_thresholds_s = tdc["thresholds_s"].as_numbers();
    if (fit.tdc_thresholds_s.size() != 16)
        throw std::runtime_error(path + ": the TDC needs 16 thresholds");
    fit.tdc_done_delay_s = tdc["done_delay_s"].as_number();
    fit.tdc_done_width_s = tdc["done_width_s"].as_number();

    fit.pfd_reset_delay_s = root["pfd"]["reset_delay_s"].as_number();
    fit.mmd_read_edge = static_cast<int>(root["mmd"]["read_edge"].as_number());
    fit.mmd_fb_delay_s = root["mmd"]["fb_delay_s"].as_number();
    return fit;
}

std::vector<double> uniform_thresholds(double step_s) {
    std::vector<double> thresholds;
    for (int level = 1; level <= 16; level++)
        thresholds.push_back(level * step_s);
    return thresholds;
}

std::vector<double> shaped_inl(const std::string& shape, double peak_s) {
    std::vector<double> inl(128, 0.0);
    for (int code = 0; code < 128; code++) {
        double fraction = code / 127.0;
        if (shape == "parabola")
            inl[code] = 4.0 * peak_s * fraction * (1.0 - fraction);
        else if (shape == "s")
            inl[code] = peak_s * std::sin(2.0 * pi * fraction);
        else if (shape != "none")
            throw std::runtime_error("unknown INL shape " + shape);
    }
    return inl;
}

// DCO

Dco::Dco(const Fit& fit) : fit_(fit) {}

double Dco::target_hz(int coarse, int fine) const {
    double low = fit_.band_fine0_hz.at(coarse);
    double high = fit_.band_fine255_hz.at(coarse);
    return factor_ * (low + (high - low) * fine / 255.0);
}

bool Dco::running(double time) const {
    return segment_running_ && time >= start_;
}

double Dco::phase(double time) const {
    if (!running(time))
        return phase0_;
    double elapsed = time - start_;
    return phase0_ + target_ * elapsed
           + integral(coarse_part_, elapsed, fit_.coarse_tau_s)
           + integral(fine_part_, elapsed, fit_.fine_tau_s)
           + integral(powerup_part_, elapsed, fit_.powerup_tau_s);
}

double Dco::frequency(double time) const {
    if (!running(time))
        return 0.0;
    double elapsed = time - start_;
    return target_ + decay(coarse_part_, elapsed, fit_.coarse_tau_s)
           + decay(fine_part_, elapsed, fit_.fine_tau_s)
           + decay(powerup_part_, elapsed, fit_.powerup_tau_s);
}

void Dco::rebase(double time) {
    if (!running(time))
        return;
    double elapsed = time - start_;
    phase0_ = phase(time);
    coarse_part_ = decay(coarse_part_, elapsed, fit_.coarse_tau_s);
    fine_part_ = decay(fine_part_, elapsed, fit_.fine_tau_s);
    powerup_part_ = decay(powerup_part_, elapsed, fit_.powerup_tau_s);
    start_ = time;
}

void Dco::begin_running(double time) {
    phase0_ = phase(time);
    start_ = time + fit_.start_delay_s;
    target_ = target_hz(coarse_, fine_);
    coarse_part_ = 0.0;
    fine_part_ = 0.0;
    powerup_part_ = fit_.powerup_offset_hz;
    segment_running_ = true;
    version_++;
}

void Dco::power(double time, bool on) {
    if (on == powered_)
        return;
    powered_ = on;
    if (on && !halted_) {
        begin_running(time);
    } else {
        phase0_ = phase(time);
        segment_running_ = false;
        version_++;
    }
}

void Dco::halt(double time, bool halted) {
    if (halted == halted_)
        return;
    halted_ = halted;
    if (!halted && powered_) {
        begin_running(time);
    } else {
        phase0_ = phase(time);
        segment_running_ = false;
        version_++;
    }
}

void Dco::set_codes(double time, int coarse, int fine) {
    if (coarse == coarse_ && fine == fine_)
        return;
    double before = target_hz(coarse_, fine_);
    bool coarse_moved = coarse != coarse_;
    coarse_ = coarse;
    fine_ = fine;
    double after = target_hz(coarse_, fine_);

    // Before the oscillator starts, only the target moves
    if (segment_running_ && time >= start_) {
        rebase(time);
        if (coarse_moved)
            coarse_part_ += before - after;
        else
            fine_part_ += before - after;
    }
    target_ = after;
    version_++;
}

void Dco::set_factor(double time, double factor) {
    double before = target_hz(coarse_, fine_);
    factor_ = factor;
    double after = target_hz(coarse_, fine_);
    if (segment_running_ && time >= start_) {
        rebase(time);
        coarse_part_ += before - after;
    }
    target_ = after;
    version_++;
}

double Dco::edge_time(double cycles) const {
    if (!segment_running_)
        return std::numeric_limits<double>::infinity();
    if (cycles <= phase0_)
        return start_;

    // Newton on the phase, which rises monotonically
    double time = start_ + (cycles - phase0_) / frequency(start_);
    for (int iteration = 0; iteration < 60; iteration++) {
        double step = (phase(time) - cycles) / frequency(time);
        time -= step;
        if (time < start_)
            time = start_;
        if (std::fabs(step) < 1e-18)
            break;
    }
    return time;
}

// DTC

double Dtc::delay(int code) const {
    return factor * (fit_.dtc_offset_s + fit_.dtc_step_s * code + fit_.dtc_inl_s.at(code));
}

// TDC

Conversion Tdc::convert(double interval_s) const {
    Conversion result;
    result.interval_s = interval_s;
    double magnitude = std::fabs(interval_s);
    for (double threshold : fit_.tdc_thresholds_s)
        if (magnitude >= threshold)
            result.count++;
    result.sign = interval_s > 0.0;
    result.q = static_cast<uint16_t>((1u << result.count) - 1u);
    result.decoded = (result.sign ? 1 : -1) * (2 * result.count + 1);
    return result;
}

// Reference

Reference::Reference(double period_s, double jitter_rms_s, uint64_t seed)
    : period_s_(period_s), jitter_rms_s_(jitter_rms_s), generator_(seed) {}

// Use Box-Muller on the raw generator, because std::normal_distribution
// differs between standard libraries and the seeds must repeat anywhere
double Reference::gaussian() {
    const double scale = 1.0 / 18446744073709551616.0;
    double first = (static_cast<double>(generator_()) + 0.5) * scale;
    double second = (static_cast<double>(generator_()) + 0.5) * scale;
    return std::sqrt(-2.0 * std::log(first)) * std::cos(2.0 * pi * second);
}

double Reference::rising(long cycle) {
    if (cycle == last_cycle_)
        return last_time_;
    if (cycle != last_cycle_ + 1)
        throw std::logic_error("reference edges must be taken in order");
    last_cycle_ = cycle;
    last_time_ = (cycle + 1) * period_s_ + step_s;
    if (modulation_s != 0.0)
        last_time_ += modulation_s * std::sin(2.0 * pi * modulation_hz * (cycle + 1) * period_s_);
    if (jitter_rms_s_ > 0.0)
        last_time_ += jitter_rms_s_ * gaussian();
    return last_time_;
}

double Reference::falling(long cycle) const {
    return (cycle + 1) * period_s_ + 0.5 * period_s_ + step_s;
}

}  // namespace eurilo
