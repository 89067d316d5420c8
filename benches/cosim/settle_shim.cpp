// d_cosim shim of the settling run's logic and ring

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <vector>

#include "verilated.h"
#include "Vsettle.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned INPUT_BITS = 42;
constexpr unsigned OUTPUT_BITS = 26;

struct Input {
    uint64_t time;
    uint64_t mask;
    bool one;
};

// The context lives as long as the model. ngspice's stock shim keeps it in a local
// unique_ptr, which frees it on return while the model still uses it, and a model that
// opens a file then corrupts ngspice's heap.
struct Instance {
    VerilatedContext *context;
    Vsettle *model;
    uint64_t outputs;
    uint64_t requested;
    std::vector<Input> pending;
    bool reported;
    uint64_t reported_target;
};

Instance *instance_of(co_info *info) { return static_cast<Instance *>(info->handle); }

// Queue one input bit, index 0 being the vector's most significant
// d_cosim passes an input after asking for a step to its time, and that step pauses at any
// output on the way, so the input is kept for the time that was asked for instead of being
// applied where the model paused.
void accept_input(co_info *info, unsigned index, Digital_t *value) {
    Instance *instance = instance_of(info);
    if (index >= INPUT_BITS || value->state == UNKNOWN) return;
    const uint64_t mask = uint64_t{1} << (INPUT_BITS - 1 - index);
    instance->pending.push_back({instance->requested, mask, value->state == ONE});
}

// Apply the queued inputs that are due by now
void apply_inputs(Instance *instance, uint64_t now) {
    auto due = std::stable_partition(instance->pending.begin(), instance->pending.end(),
                                     [now](const Input &input) { return input.time <= now; });
    for (auto input = instance->pending.begin(); input != due; ++input) {
        if (input->one)
            instance->model->inputs |= input->mask;
        else
            instance->model->inputs &= ~input->mask;
    }
    instance->pending.erase(instance->pending.begin(), due);
}

uint64_t first_input(const Instance *instance, uint64_t limit) {
    for (const Input &input : instance->pending) limit = std::min(limit, input.time);
    return limit;
}

// Report the output bits that changed, most significant first
bool report(co_info *info, Instance *instance) {
    const uint64_t now = instance->model->outputs;
    const uint64_t changed = now ^ instance->outputs;
    if (!changed) return false;
    for (unsigned index = 0; index < OUTPUT_BITS; ++index) {
        const uint64_t mask = uint64_t{1} << (OUTPUT_BITS - 1 - index);
        if (changed & mask) {
            Digital_t value = {(now & mask) ? ONE : ZERO, STRONG};
            info->out_fn(info, index, &value);
        }
    }
    instance->outputs = now;
    return true;
}

// Run the model's events and the queued inputs up to vtime, pausing at the first output change
// d_cosim may ask for two steps to one time point, one for each batch of inputs that it queued
// there, and when both report an output it passes on only the second: the first output's bit is
// already in its record, so it marks it unchanged. In a settling run at slow this dropped the
// replica's own edge of one window in 323. After a report the model therefore waits for the next
// time point, whose first step reports the next output at that output's own time; the inputs
// that come meanwhile are queued for their own times.
void step(co_info *info) {
    Instance *instance = instance_of(info);
    VerilatedContext *context = instance->context;
    const double tick = std::pow(10.0, context->timeprecision());
    uint64_t target = static_cast<uint64_t>(std::llround(info->vtime / tick));
    instance->requested = target;
    if (instance->reported && target <= instance->reported_target) return;
    instance->reported = false;
    if (target < context->time()) target = context->time();
    uint64_t next;
    do {
        next = instance->model->eventsPending() ? instance->model->nextTimeSlot() : target;
        next = first_input(instance, std::min(next, target));
        if (next < context->time()) next = context->time();
        context->time(next);
        apply_inputs(instance, next);
        instance->model->eval();
        if (report(info, instance)) {
            instance->reported = true;
            instance->reported_target = instance->requested;
            break;
        }
    } while (next < target);
    if (next < target) info->vtime = next * tick;
}

void cleanup(co_info *info) {
    Instance *instance = instance_of(info);
    if (!instance) return;
    instance->model->final();
    delete instance->model;
    delete instance->context;
    delete instance;
    info->handle = nullptr;
}

}  // namespace

// Plusargs come from the d_cosim model's sim_args.
extern "C" void Cosim_setup(co_info *info) {
    Instance *instance = new Instance;
    instance->context = new VerilatedContext;
    std::vector<const char *> arguments = {"settle_cosim"};
    for (unsigned index = 0; index < info->sim_argc; ++index) arguments.push_back(info->sim_argv[index]);
    instance->context->commandArgs(static_cast<int>(arguments.size()), arguments.data());
    instance->model = new Vsettle{instance->context};
    instance->outputs = 0;
    instance->requested = 0;
    instance->reported = false;
    instance->reported_target = 0;

    info->handle = instance;
    info->in_count = INPUT_BITS;
    info->out_count = OUTPUT_BITS;
    info->inout_count = 0;
    info->in_fn = accept_input;
    info->step = step;
    info->cleanup = cleanup;
    info->method = Both;
}

// Verilator's --exe build asks for a main; the library's users call Cosim_setup instead.
int main() { return 0; }
