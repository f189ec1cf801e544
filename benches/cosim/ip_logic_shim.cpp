// ip_logic_shim: the d_cosim interface (ngspice's cosim.h) for the Verilated ip_logic_cosim.
//
// Written for this bench in place of the shim that `ngspice vlnggen` links in, which frees its
// VerilatedContext when Cosim_setup returns while the model goes on using it (Design failures,
// 'Timestep too small'). Here the context and the model live as long as the instance and are
// deleted by cleanup. Ports are fixed by rtl/ip_logic_cosim.sv:
//   input  din[11:0]                       d_cosim input bit k   = din[11 - k]   (MSB first)
//   output dout_v_hi[4:0], dout_v_lo[31:0] d_cosim output bit k  = bit 36 - k of {hi, lo}
// Every output is reported at the first step, so none starts UNKNOWN; after that an output is
// reported when it changes. Verilator is two-state: an UNKNOWN input keeps the last level.
#include <cstdint>
#include <memory>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

constexpr unsigned kIn = 12;
constexpr unsigned kOut = 37;

struct Instance {
    std::unique_ptr<VerilatedContext> ctx;
    std::unique_ptr<Vlng> top;
    uint64_t last = 0;       // outputs as last reported, bit 36 first
    bool reported = false;   // false until the first step has reported every output
};

Instance *inst(co_info *p) { return static_cast<Instance *>(p->handle); }

uint64_t outputs(const Vlng &t) {
    return (static_cast<uint64_t>(t.dout_v_hi & 0x1Fu) << 32) | static_cast<uint32_t>(t.dout_v_lo);
}

void accept_input(co_info *p, unsigned int index, Digital_t *v) {
    if (index >= kIn || v->state == UNKNOWN)
        return;
    Vlng &t = *inst(p)->top;
    const unsigned bit = kIn - 1 - index;
    if (v->state == ONE)
        t.din = static_cast<uint16_t>(t.din | (1u << bit));
    else
        t.din = static_cast<uint16_t>(t.din & ~(1u << bit));
}

void step(co_info *p) {
    Instance &s = *inst(p);
    s.top->eval();
    const uint64_t now = outputs(*s.top);
    const uint64_t changed = s.reported ? (now ^ s.last) : ~uint64_t{0};
    for (unsigned k = 0; k < kOut; ++k) {
        const unsigned bit = kOut - 1 - k;
        if ((changed >> bit) & 1u) {
            Digital_t v = {((now >> bit) & 1u) ? ONE : ZERO, STRONG};
            (*p->out_fn)(p, k, &v);
        }
    }
    s.last = now;
    s.reported = true;
}

void cleanup(co_info *p) {
    delete inst(p);
    p->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *p) {
    auto *s = new Instance;
    s->ctx = std::make_unique<VerilatedContext>();
    s->top = std::make_unique<Vlng>(s->ctx.get());
    p->handle = s;
    p->step = step;
    p->in_fn = accept_input;
    p->cleanup = cleanup;
    p->in_count = kIn;
    p->out_count = kOut;
    p->inout_count = 0;
    p->method = After_input;   // Verilator without --timing advances only on input
}

