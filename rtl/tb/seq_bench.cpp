// ------------------------------------------------------------
// seq_bench.cpp : self-checking Verilator bench for seq
// ------------------------------------------------------------
// Every output is compared with a reference model after every clock edge
// and every PD change. The model counts rising clock edges seen with PD
// low since PD last fell; it shares no structure with the RTL.
// Prints "checks = N" and "failures = N"; exits non-zero on a failure.

#include "Vseq.h"
#include "verilated.h"

#include <algorithm>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <random>

// sequence as planned, in clocks
#ifndef REF_N1
#define REF_N1 2    // EN_VCO after EN_BIAS
#endif
#ifndef REF_N2
#define REF_N2 6    // EN_MIX after EN_BIAS
#endif
#ifndef REF_N3
#define REF_N3 10   // READY after EN_BIAS
#endif
#ifndef REF_N4
#define REF_N4 48   // READY_BB after EN_BIAS
#endif
#ifndef REF_READY_MAX
#define REF_READY_MAX 12   // READY at most this many clocks after PD falls
#endif
#ifndef REF_READY_BB_MAX
#define REF_READY_BB_MAX 50   // READY_BB at most this many clocks after PD falls
#endif

namespace {

constexpr uint64_t PERIOD = 31250;   // ps, 32 MHz
constexpr uint64_t HALF   = PERIOD / 2;
constexpr int      SYNC   = 2;       // synchroniser stages
constexpr int      AWAKE  = SYNC + REF_N4 + 4;   // clocks from PD's fall to every output high
constexpr int      SEEDS  = 4;       // power-ups with different random state
constexpr int      RANDOM_STEPS = 3000;

// reference model of the sequence
struct Reference {
    bool     pd = true;
    bool     known = false;   // false until PD has been high once
    int      edges = 0;       // rising CLK edges with PD low since PD fell
    uint64_t fell_at = 0;     // ps

    void power_down(bool level, uint64_t now) {
        if (level) {
            known = true;
            edges = 0;
        } else if (pd) {
            fell_at = now;
        }
        pd = level;
    }
    void clock_rise() {
        if (!pd) edges = std::min(edges + 1, 1000);
    }
    bool en_bias() const { return edges >= SYNC; }
    bool en_vco() const { return edges >= SYNC + REF_N1; }
    bool en_mix() const { return edges >= SYNC + REF_N2; }
    bool ready() const { return edges >= SYNC + REF_N3; }
    bool ready_bb() const { return edges >= SYNC + REF_N4; }
};

struct Bench {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vseq>             dut;
    Reference                         model;
    uint64_t now = 0;           // ps
    bool     clock_on = false;
    uint64_t next_edge = 0;     // time of the next clock edge when running
    uint64_t started_at = 0;    // ps, last clock start
    bool     ready_seen = false;
    bool     ready_bb_seen = false;
    const char* scenario = "";
    int      seed = 0;

    static uint64_t checks;
    static uint64_t failures;

    explicit Bench(int seed_value) : seed(seed_value) {
        context = std::make_unique<VerilatedContext>();
        context->randReset(2);          // random initial state of every flop
        context->randSeed(seed_value);
        dut = std::make_unique<Vseq>(context.get());
        // power-up: PD low, CLK low, state random and not checked
        dut->clk = 0;
        dut->pd = 0;
        model.pd = false;
        dut->eval();
    }
    ~Bench() { dut->final(); }

    void fail(const char* what, int got, int want) {
        ++failures;
        if (failures <= 20) {
            std::fprintf(stderr, "FAIL seed %d, %s, t = %.3f ns: %s = %d, expected %d\n",
                         seed, scenario, now * 1e-3, what, got, want);
        }
    }

    void compare(const char* name, int got, int want) {
        ++checks;
        if (got != want) fail(name, got, want);
    }

    void check() {
        if (!model.known) return;
        compare("en_bias", dut->en_bias, model.en_bias());
        compare("en_vco", dut->en_vco, model.en_vco());
        compare("en_mix", dut->en_mix, model.en_mix());
        compare("ready", dut->ready, model.ready());
        compare("ready_bb", dut->ready_bb, model.ready_bb());

        // deadlines from PD's fall, or from the clock's start if later
        deadline("ready delay in ps", model.ready(), ready_seen, REF_READY_MAX);
        deadline("ready_bb delay in ps", model.ready_bb(), ready_bb_seen, REF_READY_BB_MAX);
    }

    void deadline(const char* name, bool high, bool& seen, int clocks) {
        if (high && !seen) {
            seen = true;
            ++checks;
            uint64_t delay = now - std::max(model.fell_at, started_at);
            if (delay > uint64_t(clocks) * PERIOD) {
                fail(name, int(delay), int(clocks * PERIOD));
            }
        }
        if (!high) seen = false;
    }

    // clock edges up to and including time t, then PD may change at t
    void wait_until(uint64_t t) {
        while (clock_on && next_edge <= t) {
            now = next_edge;
            dut->clk = !dut->clk;
            if (dut->clk) model.clock_rise();
            dut->eval();
            check();
            next_edge += HALF;
        }
        now = t;
    }
    void wait(uint64_t dt) { wait_until(now + dt); }
    void wait_clocks(int n) { wait(uint64_t(n) * PERIOD); }

    void set_pd(bool level) {
        dut->pd = level;
        model.power_down(level, now);
        dut->eval();
        check();
    }

    // start: first rising edge after delay (at most a period); stop: after the next falling edge
    void start_clock(uint64_t delay) {
        if (clock_on) return;
        clock_on = true;
        started_at = now;
        next_edge = now + std::max<uint64_t>(delay, 1);
    }
    void stop_clock() {
        if (!clock_on) return;
        if (dut->clk) wait_until(next_edge);
        clock_on = false;
    }
    // time from now to the next rising edge plus the given offset
    void align_after_rise(uint64_t offset) {
        if (!clock_on) return;
        uint64_t rise = dut->clk ? next_edge + HALF : next_edge;
        wait_until(rise + offset);
    }
};

uint64_t Bench::checks = 0;
uint64_t Bench::failures = 0;

// scenarios
void stopped_clock(Bench& b) {
    b.scenario = "stopped clock";
    b.wait(5000);
    b.set_pd(true);                 // clears with no clock
    b.wait(1000000);                // 1 us asleep, no clock
    b.set_pd(false);
    b.wait(1000000);                // 1 us awake, no clock: nothing advances
    b.check();
    b.start_clock(7000);
    b.wait_clocks(AWAKE);           // full sequence, then saturation
    b.wait_clocks(100);
    b.stop_clock();
    b.wait(500000);                 // awake, clock stopped: outputs hold
    b.check();
}

void second_wake(Bench& b) {
    // awake, PD high with the clock stopped, PD low, clock restarts (R5)
    b.scenario = "second wake, clock stopped";
    b.set_pd(true);
    b.start_clock(3000);
    b.wait_clocks(2);
    b.set_pd(false);
    b.wait_clocks(AWAKE);           // READY_BB high
    b.stop_clock();
    b.wait(100000);
    b.set_pd(true);
    b.wait(200000);
    b.set_pd(false);
    b.wait(200000);
    b.start_clock(1000);
    b.wait_clocks(AWAKE);
    // PD high with the clock stopped, clock restarts while PD high
    b.scenario = "second wake, clock restarts asleep";
    b.stop_clock();
    b.set_pd(true);
    b.wait(300000);
    b.start_clock(12345);
    b.wait_clocks(3);
    b.align_after_rise(1000);       // PD falls 1 ns after a CLK edge
    b.set_pd(false);
    b.wait_clocks(AWAKE);
}

void short_pulses(Bench& b) {
    b.scenario = "PD pulses shorter than a clock";
    static const uint64_t widths[] = {1, 10, 100, 1000, 5000, 15000, 15625, 20000, 31249};
    b.set_pd(true);
    b.start_clock(2000);
    b.wait_clocks(2);
    b.set_pd(false);
    for (uint64_t width : widths) {
        for (uint64_t offset = 0; offset < PERIOD; offset += PERIOD / 8) {
            b.wait_clocks(AWAKE);       // awake and READY_BB
            b.align_after_rise(offset);
            b.set_pd(true);
            b.wait(width);
            b.set_pd(false);
        }
    }
    // pulses while the clock is stopped
    b.wait_clocks(AWAKE);
    b.stop_clock();
    for (uint64_t width : widths) {
        b.wait(10000);
        b.set_pd(true);
        b.wait(width);
        b.set_pd(false);
    }
    b.start_clock(500);
    b.wait_clocks(AWAKE);
}

void mid_count(Bench& b) {
    b.scenario = "PD re-asserted mid-count";
    b.set_pd(true);
    b.start_clock(4000);
    for (int clocks = 0; clocks <= SYNC + REF_N4 + 2; ++clocks) {
        for (uint64_t offset : {uint64_t(0), uint64_t(3000), HALF, PERIOD - 1}) {
            b.wait_clocks(2);
            b.align_after_rise(2500);
            b.set_pd(false);
            b.wait_clocks(clocks);
            b.align_after_rise(offset);
            b.set_pd(true);
            b.wait(offset % 7000 + 1);
        }
    }
    b.set_pd(false);
    b.wait_clocks(AWAKE);
}

void phase_sweep(Bench& b) {
    b.scenario = "PD falls at every clock phase";
    b.set_pd(true);
    b.start_clock(1500);
    for (int phase = 0; phase < 64; ++phase) {
        b.wait_clocks(2);
        b.align_after_rise(phase * PERIOD / 64);
        b.set_pd(false);
        b.wait_clocks(SYNC + REF_N4 + 3);
        b.set_pd(true);
    }
}

void random_sequence(Bench& b, std::mt19937& rng) {
    b.scenario = "random PD and clock stops";
    std::uniform_int_distribution<int> choice(0, 99);
    std::uniform_int_distribution<uint64_t> short_time(1, PERIOD);
    std::uniform_int_distribution<uint64_t> long_time(1, 20 * PERIOD);
    std::uniform_int_distribution<uint64_t> awake_time(1, 2 * AWAKE * PERIOD);
    for (int step = 0; step < RANDOM_STEPS; ++step) {
        int pick = choice(rng);
        if (pick < 40) {
            b.set_pd(!b.dut->pd);
        } else if (pick < 50) {
            b.set_pd(true);
            b.wait(short_time(rng));
            b.set_pd(false);
        } else if (pick < 55) {
            b.stop_clock();
        } else if (pick < 65) {
            b.start_clock(short_time(rng));
        }
        int pause = choice(rng);
        b.wait(pause < 45 ? short_time(rng) : pause < 90 ? long_time(rng) : awake_time(rng));
    }
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    std::mt19937 rng(20240611);
    for (int seed = 1; seed <= SEEDS; ++seed) {
        Bench bench(seed);
        stopped_clock(bench);
        second_wake(bench);
        short_pulses(bench);
        mid_count(bench);
        phase_sweep(bench);
        random_sequence(bench, rng);
    }
    std::printf("checks = %llu\n", (unsigned long long)Bench::checks);
    std::printf("failures = %llu\n", (unsigned long long)Bench::failures);
    return Bench::failures == 0 ? 0 : 1;
}
