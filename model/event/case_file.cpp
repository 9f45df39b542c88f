// Case files of the event-driven loop

#include "case_file.h"

#include <algorithm>
#include <iterator>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace eurilo {

namespace {

std::string trim(const std::string& text) {
    size_t first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    size_t last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

long parse_integer(const std::string& text, const std::string& where) {
    size_t used = 0;
    long value = 0;
    try {
        value = std::stol(text, &used, 0);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": integer expected, got \"" + text + "\"");
    }
    if (used != text.size())
        throw std::runtime_error(where + ": integer expected, got \"" + text + "\"");
    return value;
}

double parse_number(const std::string& text, const std::string& where) {
    size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw std::runtime_error(where + ": number expected, got \"" + text + "\"");
    }
    if (used != text.size())
        throw std::runtime_error(where + ": number expected, got \"" + text + "\"");
    return value;
}

std::vector<std::string> words(const std::string& text) {
    std::istringstream stream(text);
    std::vector<std::string> result;
    std::string word;
    while (stream >> word)
        result.push_back(word);
    return result;
}

Trigger parse_trigger(const std::string& text, const std::string& where) {
    Trigger trigger;
    trigger.text = text;
    size_t plus = text.find('+');
    std::string head = text.substr(0, plus);
    for (int state = 0; state < 8; state++) {
        if (head == state_names[state]) {
            trigger.state = state;
            trigger.cycle = plus == std::string::npos ? 0 : parse_integer(text.substr(plus + 1), where);
            return trigger;
        }
    }
    trigger.cycle = parse_integer(text, where);
    return trigger;
}

}  // namespace

const char* const state_names[8] = {"OFF", "POWERUP", "SEARCH", "ACQUIRE", "CALIBRATE", "DETECT", "LOCKED", "FAILED"};

Case read_case(const std::string& path, const std::map<std::string, int>& registers) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error("cannot read case " + path);

    Case run;
    size_t slash = path.find_last_of('/');
    std::string base = slash == std::string::npos ? path : path.substr(slash + 1);
    run.name = base.substr(0, base.find_last_of('.'));

    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        number++;
        std::string where = path + ":" + std::to_string(number);
        line = trim(line.substr(0, line.find('#')));
        if (line.empty())
            continue;
        size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw std::runtime_error(where + ": key = value expected");
        std::string key = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        std::vector<std::string> parts = words(value);

        if (key == "fit") {
            run.fit = value;
        } else if (key == "cycles") {
            run.cycles = parse_integer(value, where);
        } else if (key == "seed") {
            run.seed = static_cast<uint64_t>(parse_integer(value, where));
        } else if (key == "jitter_ps") {
            run.jitter_ps = parse_number(value, where);
        } else if (key == "period_ns") {
            run.period_ns = parse_number(value, where);
        } else if (key == "reset_cycles") {
            run.reset_cycles = static_cast<int>(parse_integer(value, where));
        } else if (key == "ref_modulation") {
            if (parts.size() != 2)
                throw std::runtime_error(where + ": ref_modulation = AMPLITUDE_PS FREQUENCY_HZ");
            run.modulation_ps = parse_number(parts[0], where);
            run.modulation_hz = parse_number(parts[1], where);
        } else if (key == "cycle_trace" || key == "phase_trace") {
            if (value != "on" && value != "off")
                throw std::runtime_error(where + ": " + key + " = on or off");
            (key == "cycle_trace" ? run.cycle_trace : run.phase_trace) = value == "on";
        } else if (key == "dtc_full_scale_ps") {
            run.dtc_full_scale_ps = parse_number(value, where);
        } else if (key == "tdc_step_ps") {
            run.tdc_step_ps = parse_number(value, where);
        } else if (key == "dtc_inl") {
            if (parts.empty() || parts.size() > 2)
                throw std::runtime_error(where + ": dtc_inl = table, none, or SHAPE PEAK_PS");
            run.inl_shape = parts[0];
            if (parts.size() == 2)
                run.inl_peak_ps = parse_number(parts[1], where);
        } else if (key == "write") {
            if (parts.size() != 3)
                throw std::runtime_error(where + ": write = CYCLE REGISTER VALUE");
            RegisterWrite write;
            write.at = parse_trigger(parts[0], where);
            write.name = parts[1];
            auto found = registers.find(parts[1]);
            if (found == registers.end())
                throw std::runtime_error(where + ": unknown register " + parts[1]);
            write.address = found->second;
            write.value = static_cast<uint16_t>(parse_integer(parts[2], where));
            run.writes.push_back(write);
        } else if (key == "move") {
            if (parts.size() < 2 || parts.size() > 3)
                throw std::runtime_error(where + ": move = CYCLE WHAT [VALUE]");
            Move move;
            move.at = parse_trigger(parts[0], where);
            move.what = parts[1];
            static const char* known[] = {"dco_factor", "dtc_factor", "dco_halt", "dco_run", "prescaler_halt",
                                          "prescaler_run", "ref_step_ps", "done_drop"};
            if (std::find(std::begin(known), std::end(known), move.what) == std::end(known))
                throw std::runtime_error(where + ": unknown move " + move.what);
            bool valued = move.what == "dco_factor" || move.what == "dtc_factor" || move.what == "ref_step_ps"
                       || move.what == "done_drop";
            if (valued != (parts.size() == 3))
                throw std::runtime_error(where + ": " + move.what + (valued ? " needs" : " takes no") + " value");
            if (valued)
                move.value = parse_number(parts[2], where);
            if (move.what == "done_drop" && (move.value < 2 || move.value != static_cast<long>(move.value)))
                throw std::runtime_error(where + ": done_drop takes a whole number of conversions, 2 or more");
            run.moves.push_back(move);
        } else if (key == "expect") {
            // Pass criteria, read by the logic bench
        } else {
            throw std::runtime_error(where + ": unknown key " + key);
        }
    }
    return run;
}

void apply_overrides(const Case& run, Fit& fit) {
    if (run.dtc_full_scale_ps > 0.0)
        fit.dtc_step_s = run.dtc_full_scale_ps * 1e-12 / 127.0;
    if (run.tdc_step_ps > 0.0)
        fit.tdc_thresholds_s = uniform_thresholds(run.tdc_step_ps * 1e-12);
    if (!run.inl_shape.empty() && run.inl_shape != "table")
        fit.dtc_inl_s = shaped_inl(run.inl_shape, run.inl_peak_ps * 1e-12);
}

}  // namespace eurilo
