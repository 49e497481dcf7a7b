// =============================================================================
// loop_bench.cpp: logic closed around a behavioural DCO, divider and detector
// =============================================================================
#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <random>
#include <string>
#include <vector>

#include "Vilmlock_cosim.h"
#include "verilated.h"

// -----------------------------------------------------------------------------
// Loop constants
// -----------------------------------------------------------------------------
constexpr double REF_PERIOD     = 10e-9;
constexpr double TARGET         = 3.2e9;    // 32 times the reference
constexpr double CODE_DELAY     = 1e-9;     // logic clock to bank
constexpr double SAMPLE_SPREAD  = 3e-12;    // each sampled bit resolves within this
constexpr double DEAD_ZONE      = 0.1e-12;  // detector keeps its decision inside
constexpr double JITTER         = 0.2e-12;  // rms at the detector, device noise estimate
constexpr int    RELEASE_EDGE   = 2;        // reset rises after this edge's falling half
constexpr int    COLD_LOCK      = 2000;     // cycles, 20 us of the specification
constexpr int    PRESET_LOCK    = 600;      // cycles from preset codes
constexpr int    TRACKING_GEAR  = 8;
constexpr int    FG_LOW         = 4;
constexpr int    FG_HIGH        = 12;
constexpr int    BANDS          = 32;
constexpr double LOCK_ERROR     = 10e-12;   // edge error from its mean, last 64 cycles
constexpr double LOCK_FREQUENCY = 20e-6;    // relative, last 64 cycles
constexpr double HOLD_SWING     = 200e-12;  // edge error peak to peak in gear 0
constexpr int    LOSS_WITHIN    = 200;      // cycles from a frequency step to loss of lock
constexpr int    FAST_CYCLES    = 256;      // fhi's filter bypass opens this many edges after the load edge
constexpr double TAU_FAST       = 0.3e-6;   // fhi's settling with the bypass closed, 0.2 us at ss with margin
constexpr double TAU_SLOW       = 21e-6;    // fhi's filter with the bypass open

// -----------------------------------------------------------------------------
// Behavioural DCO
// -----------------------------------------------------------------------------
// Band c at fine code 0 lies c coarse steps below band 0, each step growing as
// the cube of the frequency. The fine span is linear in fg and scales the
// same way, and every fine unit moves the frequency alike. One band's step to the
// next may be scaled, as a binary bank's step shrinks across a major carry.
// The span follows fg through fhi's filter, whose time constant the fast
// line sets (see run).
struct Dco {
    double top        = 3.48e9;   // band 0 at fine code 0
    double step       = 17.5e6;   // coarse step at 3.2 GHz
    double span_base  = 17.4e6;   // fine span at 3.2 GHz for fg = 0 is 0.55 of this
    double drift      = 0.0;      // Hz per second
    double jump       = 0.0;      // Hz added from jump_time on
    double jump_time  = 1.0;      // seconds
    double divider_hz = 1e12;     // above this ti divides by 3 and the count reads low
    int    carry_band = -1;       // band whose step to the next is scaled, as at a major carry
    double carry_scale = 1.0;
    std::vector<double> band_top;

    void build()
    {
        band_top.assign(BANDS, 0.0);
        double f = top;
        for (int c = 0; c < BANDS; c++) {
            band_top[c] = f;
            f -= step * std::pow(f / TARGET, 3) * (c == carry_band ? carry_scale : 1.0);
        }
    }

    double span(int coarse, double fg) const
    {
        return span_base * (0.55 + 0.075 * fg) * std::pow(band_top[coarse] / TARGET, 3);
    }

    double frequency(int coarse, double units, double fg, double time) const
    {
        return band_top[coarse] - span(coarse, fg) * units / 127.0 + drift * time
             + (time >= jump_time ? jump : 0.0);
    }

    // Shift every band so that band c at fine position p (0 to 1) and fg
    // lands on the target
    void place(int coarse, double position, int fg)
    {
        for (int pass = 0; pass < 8; pass++) {
            build();
            top += TARGET - frequency(coarse, 127.0 * position, fg, 0.0);
        }
        build();
    }
};

// -----------------------------------------------------------------------------
// Calibration as the rule gives it on the true table
// -----------------------------------------------------------------------------
struct Choice {
    int    band;
    int    fg;
    double code;
};

static Choice ideal_choice(const Dco &dco, int floor)
{
    // Band nearest mid-range at the search fg
    int band = floor;
    double best = 1e30;
    for (int c = floor; c < BANDS; c++) {
        double miss = std::fabs(dco.frequency(c, 64, 8, 0) - TARGET);
        if (miss < best) {
            best = miss;
            band = c;
        }
    }

    // fg by the six frequencies, on the larger step to a neighbour
    int    other      = band == 31 ? 30 : band + 1;
    double span_low   = dco.frequency(band, 0, FG_LOW, 0) - dco.frequency(band, 127, FG_LOW, 0);
    double span_high  = dco.frequency(band, 0, FG_HIGH, 0) - dco.frequency(band, 127, FG_HIGH, 0);
    double step       = dco.frequency(band, 0, FG_HIGH, 0) - dco.frequency(other, 0, FG_HIGH, 0);
    if (band == 31)
        step = -step;
    if (band > 0 && band < 31 && band > floor)
        step = std::max(step, dco.frequency(band - 1, 0, FG_HIGH, 0) - dco.frequency(band, 0, FG_HIGH, 0));
    int fg = 0;
    best = 1e30;
    for (int g = 0; g < 16; g++) {
        double span = span_low + (g - FG_LOW) * (span_high - span_low) / (FG_HIGH - FG_LOW);
        double miss = std::fabs(span - (step + 5e6));
        if (miss < best) {
            best = miss;
            fg = g;
        }
    }

    // Band whose code is nearest mid-range at that fg
    Choice choice {band, fg, 1e9};
    for (int c = std::max(floor, band - 1); c <= std::min(31, band + 1); c++) {
        double code = (dco.frequency(c, 0, fg, 0) - TARGET) / dco.span(c, fg) * 127.0;
        if (std::fabs(code - 63.5) < std::fabs(choice.code - 63.5))
            choice = {c, fg, code};
    }
    return choice;
}

// -----------------------------------------------------------------------------
// One run
// -----------------------------------------------------------------------------
struct Case {
    std::string name;
    Dco         dco;
    int         floor         = 0;
    bool        use_preset    = false;
    bool        hold_gear     = false;
    int         preset_coarse = 16;
    int         preset_fine   = 64;
    int         preset_gain   = 8;
    double      fb_delay      = 0.0;      // seconds added to every feedback edge
    double      start_phase   = 0.0;      // ti cycles
    double      retime        = 0.1;      // ti cycles from the falling ti edge to the state
    double      jitter        = JITTER;   // seconds rms on every detector decision
    const char *listed        = nullptr;  // reason, for a case kept as a listed miss
    int         cycles        = 3000;
    unsigned    seed          = 1;
    enum { LOCK, FAIL, HOLD, LOSS } expect = LOCK;
};

struct Record {
    int    lock_edge       = -1;      // first edge with locked, counted from release
    int    losses          = 0;       // locked falling after the first lock
    int    loss_edge       = -1;      // first fall of locked, counted from release
    int    failure_edge    = -1;
    int    extra_changes   = 0;       // bank line changes after the rising edge
    int    below_floor     = 0;       // edges with coarse under the floor
    int    gear_max        = 0;
    int    held_changes    = 0;       // output changes after a failure
    int    busy_after_fail = 0;       // edges with arm, a gear or lock after a failure
    int    final_gear      = 0;
    int    final_band      = 0;
    int    final_fg        = 0;
    double final_code      = 0.0;
    int    load_edge       = -1;      // rising edge that loads the start codes (arm rises after it)
    int    fast_fall       = -1;      // first rising edge after which fast is low
    int    fast_rises      = 0;       // fast rising again after its fall
    double lock_error      = 0.0;     // largest edge error from its mean, last 64
    double freq_error      = 0.0;     // relative frequency error, last 64
    double swing           = 0.0;     // edge error peak to peak, last 256
    int    failed_mid      = 1;       // failure state holds mid-range codes
};

static int popcount(uint32_t value)
{
    return __builtin_popcount(value);
}

static uint8_t johnson(int index)
{
    index &= 15;
    return index <= 8 ? uint8_t((1u << index) - 1) : uint8_t(0xffu << (index - 8));
}

struct Bank {
    int coarse;
    uint32_t unary;
    int binary;
    int fg;
    int units() const { return 4 * popcount(unary) + 2 * ((binary >> 1) & 1) + (binary & 1); }
    bool operator!=(const Bank &other) const
    {
        return coarse != other.coarse || unary != other.unary || binary != other.binary || fg != other.fg;
    }
};

static Bank bank_of(const Vilmlock_cosim &top)
{
    return {int(top.coarse), uint32_t(top.fine_unary), int(top.fine_binary), int(top.fine_gain)};
}

// Lines that differ between two bank states
static int differing(const Bank &a, const Bank &b)
{
    return popcount(uint32_t(a.coarse ^ b.coarse)) + popcount(a.unary ^ b.unary)
         + popcount(uint32_t(a.binary ^ b.binary)) + popcount(uint32_t(a.fg ^ b.fg));
}

static Record run(const Case &test, VerilatedContext &context)
{
    Vilmlock_cosim top {&context};
    std::mt19937 random(test.seed);
    std::uniform_real_distribution<double> spread(-SAMPLE_SPREAD, SAMPLE_SPREAD);
    std::normal_distribution<double> noise(0.0, 1.0);
    Record record;
    const char *traced = std::getenv("LOGIC_BENCH_TRACE");
    bool trace = traced && test.name == traced;

    // Inputs at rest, reset held
    top.ref_n         = 1;
    top.early_n       = 1;
    top.reset_n       = 0;
    top.state_n       = 0xff;
    top.ti_n          = 1;
    top.tq_n          = 1;
    top.preset_coarse = test.preset_coarse;
    top.preset_fine   = test.preset_fine;
    top.preset_gain   = test.preset_gain;
    top.use_preset    = test.use_preset;
    top.hold_gear     = test.hold_gear;
    top.coarse_floor  = test.floor;
    top.eval();

    double psi     = test.start_phase;   // ti cycles since the start
    double origin  = 0.0;                // ti cycle of a feedback edge
    bool   early   = false;
    bool   arm_was = false;
    bool   ever_locked = false;
    bool   was_locked  = false;
    Bank   bank    = bank_of(top);
    Bank   failed_bank {};
    std::vector<double> errors;
    std::vector<double> rates;

    // fhi settles to the commanded fg through its filter, bypassed while
    // fast is high, from the level that reset leaves
    double fhi_fg = test.use_preset ? test.preset_gain : 8.0;
    bool   fast_was = true;

    auto ti_rate = [&](const Bank &b, double time) {
        double f = test.dco.frequency(b.coarse, b.units(), fhi_fg, time);
        return (f > test.dco.divider_hz ? f / 3.0 : f / 2.0);
    };

    for (int edge = 0; edge < test.cycles; edge++) {
        double time = edge * REF_PERIOD;
        double rate = ti_rate(bank, time);

        // Restart on the edge that arm spans
        if (top.arm && !arm_was)
            origin = std::ceil(psi) + 15.0;
        arm_was = top.arm;

        // Detector on the feedback edge nearest this reference edge, with the
        // random jitter of the blocks before it
        double position = psi - origin - test.fb_delay * rate;
        double nearest  = 16.0 * std::round(position / 16.0);
        double error    = (nearest - position) / rate;
        double seen     = error + test.jitter * noise(random);
        if (std::fabs(seen) > DEAD_ZONE / 2)
            early = seen < 0;

        // Sampled levels, each bit resolving at its own instant
        uint8_t state = 0;
        for (int bit = 0; bit < 8; bit++) {
            double u = psi - origin + spread(random) * rate;
            int index = int(std::floor(u - 0.5 - test.retime));
            state |= johnson(((index % 16) + 16) % 16) & (1u << bit);
        }
        double u_i = psi - origin + spread(random) * rate;
        double u_q = psi - origin + spread(random) * rate;
        bool ti = std::fmod(std::fmod(u_i, 1.0) + 1.0, 1.0) < 0.5;
        bool tq = std::fmod(std::fmod(u_q - 0.25, 1.0) + 1.0, 1.0) < 0.5;
        top.state_n = uint8_t(~state);
        top.ti_n    = !ti;
        top.tq_n    = !tq;

        // Rising reference edge
        top.ref_n = 0;
        top.eval();
        Bank next = bank_of(top);
        psi += rate * CODE_DELAY;
        bank = next;
        rate = ti_rate(bank, time);
        if (!top.fast && record.fast_fall < 0)
            record.fast_fall = edge;
        if (top.fast && !fast_was)
            record.fast_rises++;
        fast_was = top.fast;
        if (bank.coarse < test.floor && edge > RELEASE_EDGE)
            record.below_floor++;

        // Decision, then the falling reference edge. No bank line may move
        // again before the next rising edge.
        top.early_n = !early;
        top.eval();
        record.extra_changes += differing(bank_of(top), bank);
        top.ref_n = 1;
        top.eval();
        record.extra_changes += differing(bank_of(top), bank);
        if (edge == RELEASE_EDGE) {
            top.reset_n = 1;
            top.eval();
            record.extra_changes += differing(bank_of(top), bank);
        }
        if (top.arm && record.load_edge < 0)
            record.load_edge = edge;
        psi += rate * (REF_PERIOD - CODE_DELAY);
        fhi_fg += (bank.fg - fhi_fg) * (1.0 - std::exp(-REF_PERIOD / (top.fast ? TAU_FAST : TAU_SLOW)));

        // Status after release
        int since = edge - RELEASE_EDGE;
        if (since > 0) {
            if (top.locked && !ever_locked) {
                ever_locked = true;
                record.lock_edge = since;
            }
            if (was_locked && !top.locked) {
                record.losses++;
                if (record.loss_edge < 0)
                    record.loss_edge = since;
            }
            was_locked = top.locked;
            record.gear_max = std::max(record.gear_max, int(top.gear));
            if (top.failure && record.failure_edge < 0) {
                record.failure_edge = edge;
                failed_bank = bank;
            }
            if (record.failure_edge >= 0 && edge > record.failure_edge + 1) {
                if (top.arm || top.gear != 0 || top.locked)
                    record.busy_after_fail++;
                if (failed_bank != bank)
                    record.held_changes++;
            }
        }
        errors.push_back(error);
        rates.push_back(rate);
        if (trace)
            std::printf("trace %d gear %d early %d error_ps %.1f units %d coarse %d fg %d locked %d arm %d\n",
                        edge, int(top.gear), int(early), error * 1e12, bank.units(), bank.coarse, bank.fg,
                        int(top.locked), int(top.arm));
    }

    // Final state over the last 64 cycles
    record.final_gear = top.gear;
    record.final_band = bank.coarse;
    record.final_fg   = bank.fg;
    record.final_code = bank.units();
    double mean = 0.0;
    double mean_rate = 0.0;
    for (int i = test.cycles - 64; i < test.cycles; i++) {
        mean += errors[i] / 64;
        mean_rate += rates[i] / 64;
    }
    for (int i = test.cycles - 64; i < test.cycles; i++)
        record.lock_error = std::max(record.lock_error, std::fabs(errors[i] - mean));
    auto last = errors.end() - 256;
    record.swing = *std::max_element(last, errors.end()) - *std::min_element(last, errors.end());
    record.freq_error = std::fabs(mean_rate * REF_PERIOD / 16.0 - 1.0);
    if (record.failure_edge >= 0) {
        record.failed_mid = failed_bank.coarse == std::max(16, test.floor) && failed_bank.units() == 64
                         && failed_bank.fg == 8;
    }
    return record;
}

// -----------------------------------------------------------------------------
// Checks
// -----------------------------------------------------------------------------
static int failures = 0;
static int checks   = 0;

// A listed case's failed checks are printed as misses and not counted
struct Verdict {
    bool listed = false;
    std::vector<std::string> failed;
    void check(bool ok, const std::string &what)
    {
        checks++;
        if (!ok) {
            failures += listed ? 0 : 1;
            failed.push_back(what);
        }
    }
};

static void report(const Case &test, const Record &r, Verdict &verdict)
{
    char line[512];
    std::snprintf(line, sizeof line,
                  "case %-24s %s lock_edge %d losses %d loss_edge %d failure_edge %d band %d fg %d code %.0f "
                  "gear %d lock_error_ps %.2f freq_error_ppm %.2f line_faults %d load_edge %d fast_fall %d",
                  test.name.c_str(), verdict.failed.empty() ? "pass" : (verdict.listed ? "miss" : "FAIL"),
                  r.lock_edge, r.losses, r.loss_edge,
                  r.failure_edge, r.final_band, r.final_fg, r.final_code, r.final_gear, r.lock_error * 1e12,
                  r.freq_error * 1e6, r.extra_changes, r.load_edge, r.fast_fall);
    std::printf("%s\n", line);
    for (const auto &what : verdict.failed)
        std::printf("check %-24s %s: %s\n", test.name.c_str(), verdict.listed ? "missed" : "failed", what.c_str());
    if (verdict.listed && !verdict.failed.empty())
        std::printf("check %-24s listed: %s\n", test.name.c_str(), test.listed);
}

static void judge(const Case &test, const Record &r)
{
    Verdict v;
    v.listed = test.listed != nullptr;
    v.check(r.extra_changes == 0, "a bank line moved twice in a cycle");
    v.check(r.below_floor == 0, "a coarse code under the floor was commanded");
    if (test.expect == Case::FAIL) {
        v.check(r.fast_fall < 0, "fhi's filter bypass opened without a load");
    } else {
        v.check(r.load_edge >= 0 && r.fast_fall > r.load_edge, "fhi's filter bypass opened before the load edge");
        v.check(r.load_edge >= 0 && r.fast_fall - r.load_edge == FAST_CYCLES,
                "fhi's filter bypass not opened 256 edges after the load edge");
        v.check(r.fast_rises == 0, "fhi's filter bypass closed again");
    }

    if (test.expect == Case::LOCK) {
        int limit = test.use_preset ? PRESET_LOCK : COLD_LOCK;
        Choice ideal = ideal_choice(test.dco, test.floor);
        v.check(r.failure_edge < 0, "failure flag raised");
        v.check(r.lock_edge > 0 && r.lock_edge <= limit, "no lock within the limit");
        v.check(r.losses == 0, "loss of lock after the first lock");
        v.check(r.final_gear == TRACKING_GEAR, "not in the tracking gear at the end");
        v.check(r.lock_error <= LOCK_ERROR, "edge error over 10 ps from its mean");
        v.check(r.freq_error <= LOCK_FREQUENCY, "frequency error over 20 ppm");
        v.check(r.final_code >= 8 && r.final_code <= 119, "fine code within 8 of an end");
        if (!test.use_preset)
            v.check(std::abs(r.final_fg - ideal.fg) <= 1, "fg more than one code from the rule's");
    } else if (test.expect == Case::FAIL) {
        v.check(r.failure_edge >= 0 && r.failure_edge - RELEASE_EDGE <= COLD_LOCK, "no failure flag");
        v.check(r.lock_edge < 0, "lock declared");
        v.check(r.failed_mid == 1, "codes not at mid-range after the failure");
        v.check(r.held_changes == 0, "codes moved after the failure");
        v.check(r.busy_after_fail == 0, "loop not idle after the failure");
    } else if (test.expect == Case::LOSS) {
        int jump = int(test.dco.jump_time / REF_PERIOD) - RELEASE_EDGE;
        v.check(r.lock_edge > 0 && r.lock_edge < jump, "no lock before the frequency step");
        v.check(r.loss_edge >= jump && r.loss_edge <= jump + LOSS_WITHIN, "no loss of lock after the frequency step");
        v.check(r.failure_edge < 0, "failure flag raised");
    } else {
        v.check(r.gear_max == 0, "gear left 0 under hold_gear");
        v.check(r.lock_edge < 0, "lock declared under hold_gear");
        v.check(r.failure_edge < 0, "failure flag raised");
        v.check(r.swing <= HOLD_SWING, "edge error swings over 200 ps under hold_gear");
    }
    report(test, r, v);
}

// -----------------------------------------------------------------------------
// Cases
// -----------------------------------------------------------------------------
static std::vector<Case> cases()
{
    std::vector<Case> list;

    // Cold lock at targets across the bands
    const int    bands[]     = {0, 3, 8, 13, 16, 19, 24, 28, 31};
    const double positions[] = {0.5, 0.3, 0.7, 0.45, 0.6, 0.2, 0.8, 0.35, 0.5};
    for (int i = 0; i < 9; i++) {
        Case test;
        test.name = "cold_band_" + std::to_string(bands[i]);
        test.dco.place(bands[i], positions[i], 8);
        test.seed = 100 + i;
        test.start_phase = 0.37 * i;
        list.push_back(test);
    }

    // State retimed late and early against the falling ti edge, and a state
    // that changes with the rising ti edge as the Johnson stages do
    for (double retime : {0.22, -0.15, 0.55}) {
        Case test;
        test.name = retime > 0.5 ? "cold_state_unretimed" : (retime > 0 ? "cold_retime_late" : "cold_retime_early");
        test.dco.place(18, 0.4, 8);
        test.retime = retime;
        test.seed = 800 + int(retime * 100);
        list.push_back(test);
    }

    // Targets spread over the fine range of three bands
    for (int i = 0; i < 48; i++) {
        Case test;
        test.name = "cold_sweep_" + std::to_string(i);
        test.dco.place(13 + i % 3, (i + 0.5) / 48.0, 8);
        test.seed = 900 + i;
        test.start_phase = 0.21 * i;
        list.push_back(test);
    }

    // The same targets with a noiseless detector. With the edge error inside
    // the dead zone the decision holds, and some targets give runs of eight
    // or more that hold off lock.
    for (int i = 0; i < 48; i++) {
        Case test;
        test.name = "noiseless_sweep_" + std::to_string(i);
        test.dco.place(13 + i % 3, (i + 0.5) / 48.0, 8);
        test.seed = 900 + i;
        test.start_phase = 0.21 * i;
        test.jitter = 0.0;
        test.listed = "a noiseless detector holds its decision while the edge error sits in its dead zone";
        list.push_back(test);
    }

    // Targets at the ends of a band, where the neighbour is nearer mid-range
    for (double position : {0.03, 0.97}) {
        Case test;
        test.name = position < 0.5 ? "cold_band_end_low" : "cold_band_end_high";
        test.dco.place(11, position, 8);
        test.seed = 200 + int(position * 10);
        list.push_back(test);
    }

    // A short step across the major carry, on either side of the searched band
    for (int band : {15, 16}) {
        Case test;
        test.name = "cold_major_carry_" + std::to_string(band);
        test.dco.carry_band  = 15;
        test.dco.carry_scale = 0.75;
        test.dco.place(band, 0.5, 8);
        test.seed = 250 + band;
        list.push_back(test);
    }

    // Target in a gap between bands at the search fg
    {
        Case test;
        test.name = "cold_band_gap";
        test.dco.span_base = 14.0e6;
        test.dco.build();
        double low  = test.dco.frequency(14, 127, 8, 0);
        double high = test.dco.frequency(15, 0, 8, 0);
        test.dco.top += TARGET - 0.5 * (low + high);
        test.dco.build();
        test.seed = 300;
        list.push_back(test);
    }

    // Targets out of range, where calibration cannot succeed
    for (int side = 0; side < 2; side++) {
        Case test;
        test.name = side == 0 ? "out_of_range_high" : "out_of_range_low";
        test.dco.place(side == 0 ? 0 : 31, side == 0 ? -0.8 : 1.8, 8);
        test.expect = Case::FAIL;
        test.seed = 400 + side;
        list.push_back(test);
    }

    // A target above the floor band, out of the divider's reach
    {
        Case test;
        test.name = "out_of_reach_floor";
        test.dco.place(2, 0.5, 8);
        test.floor = 6;
        test.dco.divider_hz = test.dco.frequency(6, 0, 15, 0) + 2e6;
        test.expect = Case::FAIL;
        test.seed = 402;
        list.push_back(test);
    }

    // Divider failing at the top bands, kept out of the search by the floor
    for (int band : {6, 9, 20}) {
        Case test;
        test.name = "divider_top_" + std::to_string(band);
        test.dco.place(band, 0.5, 8);
        test.floor = 6;
        test.dco.divider_hz = test.dco.frequency(6, 0, 15, 0) + 2e6;
        test.seed = 500 + band;
        list.push_back(test);
    }

    // Divider failing over most bands, so the floor lies above mid-range
    {
        Case test;
        test.name = "divider_top_floor_22";
        test.dco.place(25, 0.45, 8);
        test.floor = 22;
        test.dco.divider_hz = test.dco.frequency(22, 0, 15, 0) + 2e6;
        test.seed = 530;
        list.push_back(test);
    }

    // Handover sweep from preset codes over start phase and frequency error
    const double delays[]  = {0.0, 150e-12, 300e-12, 450e-12, 600e-12};
    const double offsets[] = {-2e6, -1e6, 0.0, 1e6, 2e6};
    for (int p = 0; p < 5; p++) {
        for (int f = 0; f < 5; f++) {
            Case test;
            test.name = "handover_p" + std::to_string(p) + "_f" + std::to_string(f);
            test.dco.place(17, 0.42, 8);
            Choice ideal = ideal_choice(test.dco, 0);
            double lsb = test.dco.span(ideal.band, ideal.fg) / 127.0;
            test.use_preset    = true;
            test.preset_coarse = ideal.band;
            test.preset_gain   = ideal.fg;
            test.preset_fine   = int(std::lround(ideal.code + offsets[f] / lsb));
            test.fb_delay      = delays[p];
            test.start_phase   = 0.13 * (5 * p + f);
            test.dco.drift     = (f % 2 ? 1 : -1) * 0.2e6 / (3000 * REF_PERIOD);
            test.seed          = 600 + 5 * p + f;
            list.push_back(test);
        }
    }

    // A frequency step after lock, which the tracking gear cannot follow
    for (double jump : {4e6, -4e6}) {
        Case test;
        test.name = jump > 0 ? "loss_step_up" : "loss_step_down";
        test.dco.place(17, 0.42, 8);
        Choice ideal = ideal_choice(test.dco, 0);
        test.use_preset    = true;
        test.preset_coarse = ideal.band;
        test.preset_gain   = ideal.fg;
        test.preset_fine   = int(std::lround(ideal.code));
        test.dco.jump      = jump;
        test.dco.jump_time = 1200 * REF_PERIOD;
        test.expect        = Case::LOSS;
        test.cycles        = 1600;
        test.seed          = 750 + (jump > 0);
        list.push_back(test);
    }

    // Register override holds the acquisition gear
    {
        Case test;
        test.name = "hold_gear";
        test.dco.place(12, 0.5, 8);
        Choice ideal = ideal_choice(test.dco, 0);
        test.use_preset    = true;
        test.hold_gear     = true;
        test.preset_coarse = ideal.band;
        test.preset_gain   = ideal.fg;
        test.preset_fine   = int(std::lround(ideal.code));
        test.expect        = Case::HOLD;
        test.cycles        = 1000;
        test.seed          = 700;
        list.push_back(test);
    }
    return list;
}

int main(int argc, char **argv)
{
    VerilatedContext context;
    context.commandArgs(argc, argv);
    context.randReset(0);

    for (const Case &test : cases())
        judge(test, run(test, context));

    std::printf("checks = %d\n", checks);
    std::printf("failures = %d\n", failures);
    return 0;
}
