#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <memory>
#include <set>
#include <sstream>
#include <string>

#include <verilated.h>

#include "Vbrusk_ctrl.h"
#include "bench.h"

namespace {

const uint64_t NEVER = UINT64_MAX;
const int EXIT_CANNOT_RUN = 2;
const int EXIT_LIMIT = 3;

// every case must end within this many ref_clk cycles (4 ms), else it counts as failed
const uint32_t CYCLE_LIMIT = 400000;

const int RESET_CYCLES = 5;
const uint64_t LAG_PS = 20;

struct Band {
    double open;
    double low;
    double high;
};

struct StandIn {
    double reference_hz = 0;
    int divide = 0;
    double pfd_reset_s = 0;
    double settle_s = 0;
    Band bands[BRUSK_BANDS] = {};
};

[[noreturn]] void cannot_run(const std::string &message)
{
    std::fprintf(stderr, "bringup harness: %s\n", message.c_str());
    std::exit(EXIT_CANNOT_RUN);
}

// A missing, repeated or unknown entry stops the harness: the stand-in never runs on a guess.
StandIn read_stand_in(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        cannot_run("cannot read the stand-in parameters " + path);

    StandIn stand_in;
    std::set<std::string> seen;
    std::set<int> bands;
    std::string line;
    int row = 0;
    while (std::getline(file, line)) {
        row++;
        const std::size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        std::istringstream words(line);
        std::string key;
        std::string extra;
        if (!(words >> key))
            continue;
        const std::string where = path + ":" + std::to_string(row) + ": ";

        if (key == "band") {
            int code = -1;
            Band band;
            if (!(words >> code >> band.open >> band.low >> band.high) || (words >> extra))
                cannot_run(where + "a band line holds a code and three frequencies");
            if (code < 0 || code >= static_cast<int>(BRUSK_BANDS))
                cannot_run(where + "band code out of range");
            if (!bands.insert(code).second)
                cannot_run(where + "band " + std::to_string(code) + " given twice");
            if (!std::isfinite(band.open) || !std::isfinite(band.low) || !std::isfinite(band.high)
                || band.low <= 0 || band.low > band.open || band.open > band.high)
                cannot_run(where + "band frequencies must be positive, low <= open <= high");
            stand_in.bands[code] = band;
            continue;
        }

        double value = 0;
        if (!(words >> value) || (words >> extra))
            cannot_run(where + "expected one number after " + key);
        if (!std::isfinite(value) || value <= 0)
            cannot_run(where + key + " must be a positive number");
        if (!seen.insert(key).second)
            cannot_run(where + key + " given twice");
        if (key == "reference_hz")
            stand_in.reference_hz = value;
        else if (key == "divide" && value == std::floor(value))
            stand_in.divide = static_cast<int>(value);
        else if (key == "pfd_reset_s")
            stand_in.pfd_reset_s = value;
        else if (key == "settle_s")
            stand_in.settle_s = value;
        else
            cannot_run(where + "unknown entry " + key);
    }
    if (file.bad())
        cannot_run("error while reading " + path);

    for (const char *key : {"reference_hz", "divide", "pfd_reset_s", "settle_s"})
        if (!seen.count(key))
            cannot_run(path + ": " + key + " is missing");
    if (bands.size() != BRUSK_BANDS)
        cannot_run(path + ": " + std::to_string(bands.size()) + " bands, expected 32");
    return stand_in;
}

uint64_t next_random(uint64_t &state)
{
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return state;
}

}  // namespace

struct bench {
    StandIn stand_in;
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vbrusk_ctrl> top;
    const char *name = "";
    int failures = 0;

    uint64_t now = 0;
    uint64_t period = 0;
    uint64_t next_reference = 0;
    uint32_t cycles = 0;

    // oscillator
    double scale = 1.0;
    double target = 0;
    uint64_t first_edge = 0;
    bool running = false;
    bool edge_seen = false;
    uint64_t last_rise = 0;
    uint64_t next_rise = NEVER;
    uint64_t next_fall = NEVER;
    bool anchored = false;
    uint64_t anchor_reference = 0;
    double anchor_error = 0;
    bool slipping = false;
    double slip_offset = 0;
    uint64_t slip_end = 0;

    // phase detector
    uint64_t pfd_reset = 0;
    int up = 0;
    int dn = 0;
    bool resetting = false;
    uint64_t pfd_clear = NEVER;

    // records
    uint32_t control = 0;
    uint64_t enable_time = 0;
    uint64_t lock_time = 0;
    int locked_before = 0;
    unsigned losses = 0;

    bench(const StandIn &parameters, uint64_t seed, const char *case_name);
    void settle();
    void step(uint64_t time);
    void cycle();
    int transfer(uint32_t address, int write, uint32_t data, uint32_t *read_data);

    bool closed() const { return top->cp_en && !top->hold; }
    bool reaches(int band) const;
    double closed_frequency(int band) const;
    void schedule_rise();
};

bench::bench(const StandIn &parameters, uint64_t seed, const char *case_name)
    : stand_in(parameters), context(new VerilatedContext), name(case_name)
{
    context->randSeed(static_cast<int>(seed));
    top.reset(new Vbrusk_ctrl(context.get()));
    period = static_cast<uint64_t>(std::llround(1e12 / stand_in.reference_hz));
    target = stand_in.reference_hz * stand_in.divide;
    pfd_reset = static_cast<uint64_t>(std::llround(stand_in.pfd_reset_s * 1e12));

    // start phase of div_out against ref_clk, the only thing the seed sets
    uint64_t state = seed * 0x9E3779B97F4A7C15ull + 1;
    next_random(state);
    first_edge = period / 10 + next_random(state) % (period * 8 / 10);

    top->ref_clk = 1;
    top->rst_n = 0;
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    top->paddr = 0;
    top->pwdata = 0;
    top->div_out = 0;
    top->up_mon = 0;
    top->dn_mon = 0;
    top->eval();
    next_reference = period / 2;

    // reset released just after a rising edge, as from a synchroniser
    for (int k = 0; k < RESET_CYCLES; k++)
        cycle();
    top->rst_n = 1;
    settle();
    cycle();
}

bool bench::reaches(int band) const
{
    const Band &values = stand_in.bands[band];
    return values.low * scale <= target && target <= values.high * scale;
}

double bench::closed_frequency(int band) const
{
    if (slipping)
        return target * (1 + slip_offset);
    const Band &values = stand_in.bands[band];
    return std::min(std::max(target, values.low * scale), values.high * scale);
}

// The closed loop either follows the reference with an exponentially settling phase error, or
// runs at its rail. The next edge is chosen at the fall of div_out, from the band and loop state then.
void bench::schedule_rise()
{
    const int band = top->band;
    if (slipping && (!closed() || now >= slip_end))
        slipping = false;

    if (closed() && !slipping && reaches(band)) {
        const int64_t index = std::llround(static_cast<double>(last_rise) / period) + 1;
        const uint64_t reference = static_cast<uint64_t>(index) * period;
        if (!anchored) {
            anchored = true;
            anchor_reference = reference;
            anchor_error = static_cast<double>(last_rise) - static_cast<double>(reference - period) - LAG_PS;
        }
        const double elapsed = static_cast<double>(reference - anchor_reference) * 1e-12;
        const double error = anchor_error * std::exp(-elapsed / stand_in.settle_s);
        next_rise = static_cast<uint64_t>(static_cast<int64_t>(reference + LAG_PS) + std::llround(error));
    } else {
        anchored = false;
        const double frequency = closed() ? closed_frequency(band) : stand_in.bands[band].open * scale;
        next_rise = last_rise + static_cast<uint64_t>(std::llround(stand_in.divide / frequency * 1e12));
    }
    next_rise = std::max(next_rise, now + 1);
}

// outputs of the logic back into the stand-in, until nothing changes
void bench::settle()
{
    for (int pass = 0; pass < 4; pass++) {
        top->eval();
        bool changed = false;

        if (!top->en_vco) {
            running = false;
            anchored = false;
            next_rise = NEVER;
        } else if (!running) {
            running = true;
            edge_seen = false;
            next_rise = now + first_edge;
        }
        if (!top->cp_en && (up || dn || resetting)) {
            up = dn = 0;
            resetting = false;
            pfd_clear = NEVER;
        }
        if (top->up_mon != up || top->dn_mon != dn) {
            top->up_mon = up;
            top->dn_mon = dn;
            changed = true;
        }

        if (top->locked && !locked_before && enable_time != 0 && lock_time == 0)
            lock_time = now;
        if (!top->locked && locked_before)
            losses++;
        locked_before = top->locked;

        if (!changed)
            return;
    }
}

void bench::step(uint64_t time)
{
    now = time;
    const bool enabled = top->cp_en;
    bool reference_rise = false;
    bool divider_rise = false;

    if (pfd_clear == time) {
        up = dn = 0;
        resetting = false;
        pfd_clear = NEVER;
    }
    if (next_reference == time) {
        top->ref_clk = !top->ref_clk;
        reference_rise = top->ref_clk;
        next_reference += period / 2;
    }
    if (next_rise == time) {
        top->div_out = 1;
        divider_rise = true;
        const uint64_t cycle_length = edge_seen ? time - last_rise : period;
        edge_seen = true;
        last_rise = time;
        next_rise = NEVER;
        next_fall = time + cycle_length / 2;
    } else if (next_fall == time) {
        top->div_out = 0;
        next_fall = NEVER;
        if (running)
            schedule_rise();
    }

    // tri-state detector on the pump enable as it stood before the edge
    if (enabled && !resetting) {
        if (reference_rise)
            up = 1;
        if (divider_rise)
            dn = 1;
        if (up && dn) {
            resetting = true;
            pfd_clear = time + pfd_reset;
        }
    }
    top->up_mon = up;
    top->dn_mon = dn;
    settle();
}

void bench::cycle()
{
    if (++cycles > CYCLE_LIMIT) {
        std::fprintf(stderr, "%s: ran past %u ref_clk cycles\n", name, CYCLE_LIMIT);
        std::fflush(stdout);
        std::exit(EXIT_LIMIT);
    }
    for (;;) {
        const uint64_t time = std::min({next_reference, next_rise, next_fall, pfd_clear});
        const bool rising = time == next_reference && !top->ref_clk;
        step(time);
        if (rising)
            return;
    }
}

// APB3 master, called just after a rising edge of ref_clk
int bench::transfer(uint32_t address, int write, uint32_t data, uint32_t *read_data)
{
    top->psel = 1;
    top->penable = 0;
    top->pwrite = write != 0;
    top->paddr = address & 0xFFu;
    top->pwdata = write ? data : 0;
    settle();
    cycle();

    top->penable = 1;
    settle();
    if (!top->pready)
        bench_check(this, 0, "pready low in the access phase of 0x%02x", address);
    const uint32_t value = top->prdata;
    const int error = top->pslverr;
    cycle();

    if (write && !error && (address & 0xFFu) == BRUSK_CTRL) {
        if ((data & BRUSK_CTRL_ENABLE_MASK) && !(control & BRUSK_CTRL_ENABLE_MASK)) {
            enable_time = now;
            lock_time = 0;
        }
        control = data & BRUSK_CTRL_WRITABLE;
    }
    top->psel = 0;
    top->penable = 0;
    top->pwrite = 0;
    settle();
    if (read_data != nullptr)
        *read_data = value;
    return error;
}

namespace {

uint32_t bus_read(void *context, uint32_t address)
{
    bench *self = static_cast<bench *>(context);
    uint32_t value = 0;
    if (self->transfer(address, 0, 0, &value))
        bench_check(self, 0, "driver read of 0x%02x gave pslverr", address);
    return value;
}

void bus_write(void *context, uint32_t address, uint32_t value)
{
    bench *self = static_cast<bench *>(context);
    if (self->transfer(address, 1, value, nullptr))
        bench_check(self, 0, "driver write of 0x%02x gave pslverr", address);
}

void bus_wait(void *context, uint32_t cycles)
{
    bench_run(static_cast<bench *>(context), cycles);
}

}  // namespace

extern "C" {

struct brusk_bus bench_bus(struct bench *bench)
{
    struct brusk_bus bus = {bus_read, bus_write, bus_wait, bench};
    return bus;
}

int bench_transfer(struct bench *bench, uint32_t address, int write, uint32_t write_data, uint32_t *read_data)
{
    return bench->transfer(address, write, write_data, read_data);
}

void bench_run(struct bench *bench, uint32_t cycles)
{
    for (uint32_t k = 0; k < cycles; k++)
        bench->cycle();
}

void bench_pins(const struct bench *bench, struct bench_pins *pins)
{
    const Vbrusk_ctrl &top = *bench->top;
    pins->en_bias = top.en_bias;
    pins->en_vco = top.en_vco;
    pins->kick = top.kick;
    pins->hold = top.hold;
    pins->cp_en = top.cp_en;
    pins->band = top.band;
    pins->locked = top.locked;
}

uint64_t bench_enable_ps(const struct bench *bench)
{
    return bench->enable_time;
}

uint64_t bench_lock_ps(const struct bench *bench)
{
    return bench->lock_time;
}

unsigned bench_lock_losses(const struct bench *bench)
{
    return bench->losses;
}

double bench_target_hz(const struct bench *bench)
{
    return bench->target;
}

double bench_open_hz(const struct bench *bench, int band)
{
    return bench->stand_in.bands[band].open * bench->scale;
}

int bench_reaches(const struct bench *bench, int band)
{
    return bench->reaches(band);
}

void bench_scale(struct bench *bench, double factor)
{
    bench->scale = factor;
}

void bench_slip(struct bench *bench, double offset, uint32_t cycles)
{
    bench->slipping = true;
    bench->slip_offset = offset;
    bench->slip_end = bench->now + static_cast<uint64_t>(cycles) * bench->period;
}

int bench_check(struct bench *bench, int condition, const char *format, ...)
{
    if (condition)
        return 0;
    va_list arguments;
    va_start(arguments, format);
    std::fprintf(stderr, "%s: FAILED at %.3f us: ", bench->name, bench->now * 1e-6);
    std::vfprintf(stderr, format, arguments);
    std::fputc('\n', stderr);
    va_end(arguments);
    bench->failures++;
    return 1;
}

void bench_note(struct bench *bench, const char *format, ...)
{
    va_list arguments;
    va_start(arguments, format);
    std::fprintf(stderr, "%s: ", bench->name);
    std::vfprintf(stderr, format, arguments);
    std::fputc('\n', stderr);
    va_end(arguments);
}

void bench_figure(struct bench *bench, const char *name, double value)
{
    (void)bench;
    std::printf("%s = %.6g\n", name, value);
}

}  // extern "C"

int main(int argc, char **argv)
{
    std::string case_name;
    std::string parameters;
    uint64_t seed = 1;
    bool list = false;

    for (int k = 1; k < argc; k++) {
        const std::string argument = argv[k];
        if (argument == "--list") {
            list = true;
        } else if (k + 1 < argc && argument == "--case") {
            case_name = argv[++k];
        } else if (k + 1 < argc && argument == "--parameters") {
            parameters = argv[++k];
        } else if (k + 1 < argc && argument == "--seed") {
            char *end = nullptr;
            seed = std::strtoull(argv[++k], &end, 10);
            if (*end != '\0' || seed == 0)
                cannot_run("the seed must be a positive integer");
        } else {
            cannot_run("usage: harness --list | --case NAME --parameters FILE [--seed N]");
        }
    }

    if (list) {
        for (unsigned k = 0; k < bench_case_count; k++)
            std::printf("%s\n", bench_cases[k].name);
        return 0;
    }

    const bench_case *chosen = nullptr;
    for (unsigned k = 0; k < bench_case_count; k++)
        if (case_name == bench_cases[k].name)
            chosen = &bench_cases[k];
    if (chosen == nullptr)
        cannot_run("no case named '" + case_name + "'");
    if (parameters.empty())
        cannot_run("--parameters is required");

    const StandIn stand_in = read_stand_in(parameters);
    bench self(stand_in, seed, chosen->name);
    const int counted = chosen->run(&self);
    if (counted != self.failures)
        bench_note(&self, "the case counted %d failed checks, the harness %d", counted, self.failures);
    std::printf("%s_failures = %d\n", chosen->name, std::max(counted, self.failures));
    self.top->final();
    return 0;
}
