// Verilator shim for d_cosim

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <vector>

#include "verilated.h"
#include "Vcosim.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

// The top module has one input vector and one output vector, the first d_cosim pin on the most
// significant bit of each, as the Icarus shim maps a bus.
static_assert(COSIM_INPUTS >= 1 && COSIM_INPUTS <= 64, "COSIM_INPUTS must be 1 to 64");
static_assert(COSIM_OUTPUTS >= 1 && COSIM_OUTPUTS <= 64, "COSIM_OUTPUTS must be 1 to 64");

struct Cosim {
    VerilatedContext *context;
    Vcosim *top;
    std::vector<const char *> arguments;
    double tick;
    uint64_t now;
    double base_time;
    uint64_t inputs;
    uint64_t outputs;
    bool pending;
    bool dirty;
};

static void input(struct co_info *pinfo, unsigned int index, Digital_t *value)
{
    Cosim *cosim = static_cast<Cosim *>(pinfo->handle);

    if (index >= COSIM_INPUTS)
        return;

    // refuse an unknown input once the run is under way
    // The model is two-state, where Icarus would carry the X on, so the run would no longer be the same.
    // Bridges settling at the operating point may still pass X, which the next value replaces.
    if (value->state == UNKNOWN) {
        if (pinfo->vtime > 0.0) {
            std::fprintf(stderr, "Error: d_cosim input %u is unknown at %.9e s, which the Verilator model"
                         " cannot hold\n", index, pinfo->vtime);
            std::fflush(stderr);
            std::exit(1);
        }
        return;
    }

    uint64_t bit = uint64_t(1) << (COSIM_INPUTS - 1 - index);
    uint64_t next = value->state == ONE ? cosim->inputs | bit : cosim->inputs & ~bit;
    if (next != cosim->inputs) {
        cosim->inputs = next;
        cosim->pending = true;
    }
}

static bool report(struct co_info *pinfo, Cosim *cosim)
{
    uint64_t now = uint64_t(cosim->top->outputs);
    uint64_t changed = now ^ cosim->outputs;
    if (!changed)
        return false;
    for (unsigned int index = 0; index < COSIM_OUTPUTS; ++index) {
        uint64_t bit = uint64_t(1) << (COSIM_OUTPUTS - 1 - index);
        if (changed & bit) {
            Digital_t value = {(now & bit) ? ONE : ZERO, STRONG};
            (*pinfo->out_fn)(pinfo, index, &value);
        }
    }
    cosim->outputs = now;
    return true;
}

// advance the model to the target time
// This follows the Icarus shim step for step, so that both hand d_cosim the same events at the same
// times. Inputs take effect at the whole tick the model stands on, and only once it can advance by a
// tick. An output is dated at that tick, or at the target of the last call if that is later. The run
// pauses on the first output, and after each call the model stands on the last whole tick of the target.
static void step(struct co_info *pinfo)
{
    Cosim *cosim = static_cast<Cosim *>(pinfo->handle);

    // take the inputs given since the last call
    if (cosim->pending) {
        cosim->top->inputs = cosim->inputs;
        cosim->pending = false;
        cosim->dirty = true;
    }

    // wait for a target a whole tick ahead
    double reached = cosim->now * cosim->tick;
    if (pinfo->vtime < reached) {
        cosim->base_time = pinfo->vtime;
        return;
    }
    uint64_t ticks = uint64_t((pinfo->vtime - reached) / cosim->tick);
    if (ticks == 0) {
        cosim->base_time = pinfo->vtime;
        return;
    }
    uint64_t target = cosim->now + ticks;

    // run each time slot up to the target, pausing on output
    for (;;) {
        if (cosim->dirty) {
            cosim->context->time(cosim->now);
            cosim->top->eval();
            cosim->dirty = false;
            if (report(pinfo, cosim)) {
                double when = cosim->now * cosim->tick;
                pinfo->vtime = when < cosim->base_time ? cosim->base_time : when;
                cosim->base_time = pinfo->vtime;
                return;
            }
        }
        uint64_t next = cosim->top->eventsPending() ? cosim->top->nextTimeSlot() : UINT64_MAX;
        if (next > target) {
            cosim->now = target;
            cosim->context->time(target);
            cosim->base_time = pinfo->vtime;
            return;
        }
        cosim->now = next;
        cosim->dirty = true;
    }
}

static void cleanup(struct co_info *pinfo)
{
    Cosim *cosim = static_cast<Cosim *>(pinfo->handle);

    if (!cosim)
        return;
    cosim->top->final();
    delete cosim->top;
    delete cosim->context;
    delete cosim;
    pinfo->handle = nullptr;
}

extern "C" __attribute__((visibility("default"))) void Cosim_setup(struct co_info *pinfo)
{
    Cosim *cosim = new Cosim();

    // hand the model's sim_args to it as plusargs
    cosim->arguments.push_back("d_cosim");
    for (unsigned int k = 0; k < pinfo->sim_argc; ++k)
        cosim->arguments.push_back(pinfo->sim_argv[k]);
    cosim->context = new VerilatedContext;
    cosim->context->commandArgs(int(cosim->arguments.size()), cosim->arguments.data());
    cosim->top = new Vcosim(cosim->context);
    cosim->tick = std::pow(10.0, cosim->context->timeprecision());

    // The first evaluation waits for the first step a tick ahead, where Icarus runs its time zero.
    cosim->dirty = true;

    pinfo->handle = cosim;
    pinfo->in_count = COSIM_INPUTS;
    pinfo->out_count = COSIM_OUTPUTS;
    pinfo->inout_count = 0;
    pinfo->cleanup = cleanup;
    pinfo->step = step;
    pinfo->in_fn = input;
    pinfo->method = Normal;
}
