// Event-driven loop around the logic

#include "loop.h"

#include <cmath>
#include <limits>

namespace eurilo {

Loop::Loop(const Fit& fit, const Settings& settings, Logic& logic)
    : dco(fit),
      dtc(fit),
      tdc(fit),
      reference(settings.period_s, settings.jitter_rms_s, settings.seed),
      fit_(fit),
      settings_(settings),
      logic_(logic) {}

void Loop::schedule(double time, Kind kind, long cycle, uint64_t tag, const Conversion& conversion) {
    queue_.push(Event{time, order_++, kind, cycle, tag, conversion});
}

void Loop::evaluate(double time) {
    now = time;
    logic_.eval(time);
    const Pins& pins = logic_.pins;

    if (pins.coarse != applied_.coarse || pins.fine != applied_.fine)
        dco.set_codes(time, pins.coarse, pins.fine);
    if (pins.bias_en != applied_.bias_en)
        dco.power(time, pins.bias_en);
    if (pins.sync != applied_.sync)
        mmd_sync(time, pins.sync);
    bool prescaler_moved = pins.prescaler_en != applied_.prescaler_en;
    applied_ = pins;
    if (prescaler_moved)
        prescaler_enable(time, pins.prescaler_en);
}

// Prescaler

double Loop::prescaler_edge_time() {
    if (!prescaler_on_ || prescaler_halted_)
        return std::numeric_limits<double>::infinity();
    if (prescaler_cached_version_ != dco.version() || prescaler_cached_index_ != prescaler_next_) {
        prescaler_cached_version_ = dco.version();
        prescaler_cached_index_ = prescaler_next_;
        prescaler_cached_time_ = dco.edge_time(static_cast<double>(prescaler_next_));
    }
    return prescaler_cached_time_;
}

void Loop::prescaler_edge(double time) {
    now = time;
    Pins& pins = logic_.pins;
    pins.mon_clk = !pins.mon_clk;
    if (pins.mon_clk)
        prescaler_rises++;
    prescaler_next_ += prescaler_half_;
    evaluate(time);
}

// The divider starts from its reset state, so its first rising edge comes
// 16 DCO edges after the enable
void Loop::prescaler_enable(double time, bool on) {
    prescaler_on_ = on;
    prescaler_next_ = static_cast<int64_t>(std::floor(dco.phase(time))) + prescaler_half_;
    Pins& pins = logic_.pins;
    if (!on && pins.mon_clk) {
        pins.mon_clk = false;
        evaluate(time);
    }
}

void Loop::prescaler_halt(double time, bool halted) {
    if (halted == prescaler_halted_)
        return;
    prescaler_halted_ = halted;
    if (!halted)
        prescaler_next_ = static_cast<int64_t>(std::floor(dco.phase(time))) + prescaler_half_;
}

// MMD

double Loop::mmd_edge_time() {
    if (mmd_held_)
        return std::numeric_limits<double>::infinity();
    if (cached_version_ != dco.version() || cached_index_ != mmd_next_) {
        cached_version_ = dco.version();
        cached_index_ = mmd_next_;
        cached_time_ = dco.edge_time(static_cast<double>(mmd_next_));
    }
    return cached_time_;
}

void Loop::mmd_plan_next(int64_t index) {
    if (mmd_ratio_ == 0)
        mmd_next_ = mmd_base_ + fit_.mmd_read_edge;
    else if (mmd_base_ + mmd_ratio_ / 2 > index)
        mmd_next_ = mmd_base_ + mmd_ratio_ / 2;
    else
        mmd_next_ = mmd_base_ + mmd_ratio_;
}

void Loop::mmd_edge(int64_t index, double time) {
    now = time;
    int64_t offset = index - mmd_base_;

    if (mmd_ratio_ == 0 && offset >= fit_.mmd_read_edge) {
        mmd_ratio_ = 16 + logic_.pins.p;
        mmd_ratio_reads++;
        if (offset >= mmd_ratio_ / 2 && offset < mmd_ratio_)
            schedule(time + fit_.mmd_fb_delay_s, Kind::fb_fall, 0, fb_generation_);
    } else if (mmd_ratio_ != 0 && offset == mmd_ratio_ / 2) {
        schedule(time + fit_.mmd_fb_delay_s, Kind::fb_fall, 0, fb_generation_);
    }

    if (mmd_ratio_ != 0 && offset >= mmd_ratio_) {
        schedule(time + fit_.mmd_fb_delay_s, Kind::fb_rise, 0, fb_generation_);
        mmd_base_ = index;
        mmd_ratio_ = 0;
    }
    mmd_plan_next(index);
}

// While sync is high every DCO edge restarts the count, so the count after
// its release starts from the last DCO edge before the release
void Loop::mmd_sync(double time, bool sync) {
    if (sync) {
        mmd_held_ = true;
        fb_generation_++;
        if (logic_.pins.fb)
            schedule(time + fit_.mmd_fb_delay_s, Kind::fb_fall, 0, fb_generation_);
    } else {
        mmd_held_ = false;
        mmd_base_ = static_cast<int64_t>(std::floor(dco.phase(time)));
        mmd_ratio_ = 0;
        mmd_plan_next(mmd_base_);
    }
}

// PFD and TDC

void Loop::pfd_edge(double time, bool reference_side) {
    if (pfd_clearing_)
        return;
    bool first = !up_set_ && !dn_set_;
    if (reference_side && !up_set_) {
        up_set_ = true;
        up_time_ = time;
    } else if (!reference_side && !dn_set_) {
        dn_set_ = true;
        dn_time_ = time;
    } else {
        return;
    }

    // Raise done a fixed time after the earlier edge. A later edge that
    // comes after done finds the code already saturated on the first side.
    if (first) {
        converted_ = false;
        early_conversion_ = tdc.convert(reference_side ? 1.0 : -1.0);

        // Drop done as a runt pulse would, so the logic never sees this code
        if (done_drop_every > 0 && ++drop_counter_ % done_drop_every == 0) {
            done_dropped++;
            done_tag_++;
            return;
        }
        schedule(time + fit_.tdc_done_delay_s, Kind::done_rise, 0, ++done_tag_);
        return;
    }

    Conversion conversion = tdc.convert(dn_time_ - up_time_);
    record_.conversion = conversion;
    record_.conversions++;
    converted_ = true;
    late_conversion_ = conversion;
    pfd_clearing_ = true;
    schedule(time + fit_.pfd_reset_delay_s, Kind::pfd_clear);
}

// Events

bool Loop::handle(const Event& event, long cycles) {
    Pins& pins = logic_.pins;
    now = event.time;

    switch (event.kind) {
    case Kind::ref_rise: {
        if (boundary)
            boundary(event.cycle, event.time, record_);
        if (event.cycle >= cycles)
            return false;
        record_ = CycleRecord{};
        record_.cycle = event.cycle;
        record_.ref_time = event.time;

        // Settle any register write set up by the boundary before the edge
        evaluate(event.time);

        record_.code = pins.code;
        schedule(event.time + dtc.delay(pins.code), Kind::dtc_out, event.cycle);
        pins.ref_clk = true;
        evaluate(event.time);
        if (pins.reg_write) {
            pins.reg_write = false;
            evaluate(event.time);
        }
        schedule(reference.falling(event.cycle), Kind::ref_fall, event.cycle);
        schedule(reference.rising(event.cycle + 1), Kind::ref_rise, event.cycle + 1);
        break;
    }
    case Kind::ref_fall:
        pins.ref_clk = false;
        evaluate(event.time);
        break;
    case Kind::reset_release:
        pins.rst_n = true;
        evaluate(event.time);
        break;
    case Kind::dtc_out:
        pfd_edge(event.time, true);
        break;
    case Kind::fb_rise:
        if (event.tag != fb_generation_ || pins.fb)
            break;
        pins.fb = true;
        evaluate(event.time);
        record_.fb_edges++;
        pfd_edge(event.time, false);
        break;
    case Kind::fb_fall:
        if (event.tag != fb_generation_ || !pins.fb)
            break;
        pins.fb = false;
        evaluate(event.time);
        break;
    case Kind::pfd_clear:
        up_set_ = false;
        dn_set_ = false;
        pfd_clearing_ = false;
        break;
    case Kind::done_rise: {
        if (pins.done) {
            pins.done = false;
            evaluate(event.time);
        }
        const Conversion& conversion = event.tag == done_tag_ && converted_ ? late_conversion_ : early_conversion_;
        pins.q = conversion.q;
        pins.sign = conversion.sign;
        evaluate(event.time);
        pins.done = true;
        evaluate(event.time);
        schedule(event.time + fit_.tdc_done_width_s, Kind::done_fall, 0, event.tag);
        break;
    }
    case Kind::done_fall:
        if (event.tag == done_tag_ && pins.done) {
            pins.done = false;
            evaluate(event.time);
        }
        break;
    }
    return true;
}

void Loop::run(long cycles) {
    Pins& pins = logic_.pins;
    pins = Pins{};

    // Give the asynchronous reset a falling edge
    pins.rst_n = true;
    logic_.eval(0.0);
    pins.rst_n = false;
    evaluate(0.0);

    // Start the codes in the DCO from the reset outputs
    dco.set_codes(0.0, pins.coarse, pins.fine);
    applied_ = pins;

    schedule(reference.rising(0), Kind::ref_rise, 0);
    double release = reference.falling(settings_.reset_cycles - 1) + 0.25 * settings_.period_s;
    schedule(release, Kind::reset_release);
    mmd_plan_next(0);

    while (true) {
        double dco_time = mmd_edge_time();
        double prescaler_time = prescaler_edge_time();
        if (prescaler_time < dco_time && prescaler_time < queue_.top().time) {
            prescaler_edge(prescaler_time);
            continue;
        }
        if (dco_time < queue_.top().time) {
            mmd_edge(mmd_next_, dco_time);
            continue;
        }
        Event event = queue_.top();
        queue_.pop();
        if (!handle(event, cycles))
            break;
    }
}

}  // namespace eurilo
