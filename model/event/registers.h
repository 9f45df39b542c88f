// Register addresses of eurilo_logic

#pragma once

#include <map>
#include <string>

namespace eurilo {

inline const std::map<std::string, int>& register_map() {
    static const std::map<std::string, int> map = {
        {"CTRL", 0x00},     {"NINT", 0x01},      {"NFRAC", 0x02},    {"COMMIT", 0x03},
        {"DTCGAIN", 0x04},  {"ALPHA", 0x05},     {"BETA", 0x06},     {"DITHER", 0x07},
        {"CALSTEP", 0x08},  {"FINEGAIN", 0x09},  {"PUWAIT", 0x0A},   {"SETTLE", 0x0B},
        {"STATUS", 0x0C},   {"COARSE", 0x0D},    {"FINE", 0x0E},     {"GAIN", 0x0F},
        {"ALPHAUSED", 0x10}, {"BETAUSED", 0x11}, {"LOCKSCALE", 0x12}, {"MONCTRL", 0x13},
        {"MONCOUNT", 0x14},  {"TDCMEAN", 0x15},  {"TDCRMS", 0x16},
    };
    return map;
}

}  // namespace eurilo
