// d_cosim shim for Verilated models

#include <cmath>
#include <cstdint>
#include <string>
#include <vector>

#if !defined(VL_MODEL) || !defined(IN_WIDTH) || !defined(OUT_WIDTH)
#error "VL_MODEL, IN_WIDTH and OUT_WIDTH must be defined"
#endif

#include "verilated.h"

// Include the model named by VL_MODEL (its Verilator prefix)
#define EURILO_STRING(x) #x
#define EURILO_HEADER(x) EURILO_STRING(x.h)
#include EURILO_HEADER(VL_MODEL)

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

static_assert(IN_WIDTH <= 32 && OUT_WIDTH <= 32, "vectors wider than 32 bits");

namespace {

struct Instance {
    VerilatedContext *context;
    VL_MODEL *model;
    uint32_t last_out;
    std::vector<std::string> arguments;
};

// Make this instance the thread's Verilator context. $value$plusargs and
// $finish go through that context, and two instances of one library would
// otherwise both read the arguments of the last one built.
Instance *instance_of(struct co_info *info)
{
    Instance *instance = static_cast<Instance *>(info->handle);

    if (instance != nullptr)
        Verilated::threadContextp(instance->context);
    return instance;
}

// Map d_cosim bit 0 to the MSB of in_bits
void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    Instance *instance = instance_of(info);

    if (index >= IN_WIDTH || value->state == UNKNOWN)
        return;

    const uint32_t mask = 1u << (IN_WIDTH - 1 - index);
    if (value->state == ONE)
        instance->model->in_bits |= mask;
    else
        instance->model->in_bits &= ~mask;
}

// Report changed outputs, MSB first
bool report_outputs(struct co_info *info, Instance *instance)
{
    const uint32_t now = instance->model->out_bits;
    const uint32_t changed = now ^ instance->last_out;

    if (changed == 0)
        return false;

    for (unsigned int index = 0; index < OUT_WIDTH; ++index) {
        const uint32_t mask = 1u << (OUT_WIDTH - 1 - index);
        if (changed & mask) {
            Digital_t value = {(now & mask) ? ONE : ZERO, STRONG};
            info->out_fn(info, index, &value);
        }
    }
    instance->last_out = now;
    return true;
}

#ifndef WITH_TIMING

void step(struct co_info *info)
{
    Instance *instance = instance_of(info);

    instance->model->eval();
    report_outputs(info, instance);
}

#else

// Run queued Verilog events up to the SPICE time. Stop at the first output
// change and report its time, so d_cosim delivers it at that time.
void step(struct co_info *info)
{
    Instance *instance = instance_of(info);
    const double tick = std::pow(10.0, instance->context->timeprecision());
    const uint64_t target = static_cast<uint64_t>(std::llround(info->vtime / tick));

    for (;;) {
        uint64_t next = target;
        if (instance->model->eventsPending() && instance->model->nextTimeSlot() < target)
            next = instance->model->nextTimeSlot();
        if (next < instance->context->time())
            next = instance->context->time();

        instance->context->time(next);
        instance->model->eval();

        if (report_outputs(info, instance)) {
            if (next < target)
                info->vtime = static_cast<double>(next) * tick;
            return;
        }
        if (next >= target)
            return;
    }
}

#endif

void cleanup(struct co_info *info)
{
    Instance *instance = instance_of(info);

    if (instance == nullptr)
        return;
    instance->model->final();
    delete instance->model;
    delete instance->context;
    delete instance;
    info->handle = nullptr;
}

}  // namespace

// Pass sim_args to the model as its command line, so $value$plusargs reads
// the presets without a rebuild
extern "C" __attribute__((visibility("default"))) void Cosim_setup(struct co_info *info)
{
    Instance *instance = new Instance;
    std::vector<const char *> argv;

    instance->arguments.push_back("ngspice");
    for (unsigned int index = 0; index < info->sim_argc; ++index)
        instance->arguments.push_back(info->sim_argv[index]);
    for (const std::string &argument : instance->arguments)
        argv.push_back(argument.c_str());

    instance->context = new VerilatedContext;
    instance->context->commandArgs(static_cast<int>(argv.size()), argv.data());
    instance->model = new VL_MODEL{instance->context};
    instance->last_out = 0;

    info->handle = instance;
    info->in_count = IN_WIDTH;
    info->out_count = OUT_WIDTH;
    info->inout_count = 0;
    info->cleanup = cleanup;
    info->step = step;
    info->in_fn = accept_input;
#ifdef WITH_TIMING
    info->method = Both;
#else
    info->method = After_input;
#endif
}
