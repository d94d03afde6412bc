#ifndef BENCH_H
#define BENCH_H

#include <stdint.h>

#include "brusk.h"

#ifdef __cplusplus
extern "C" {
#endif

struct bench;

struct bench_case {
    const char *name;
    int (*run)(struct bench *bench);
};

extern const struct bench_case bench_cases[];
extern const unsigned bench_case_count;

struct bench_pins {
    int en_bias;
    int en_vco;
    int kick;
    int hold;
    int cp_en;
    int band;
    int locked;
};

/* bus of the driver, on the harness's APB master */
struct brusk_bus bench_bus(struct bench *bench);

/* one APB transfer, returns pslverr */
int bench_transfer(struct bench *bench, uint32_t address, int write, uint32_t write_data, uint32_t *read_data);

void bench_run(struct bench *bench, uint32_t cycles);
void bench_pins(const struct bench *bench, struct bench_pins *pins);

/* times of the last write that set CTRL enable, and of the first rise of locked after it, or 0 */
uint64_t bench_enable_ps(const struct bench *bench);
uint64_t bench_lock_ps(const struct bench *bench);
unsigned bench_lock_losses(const struct bench *bench);

/* stand-in oscillator */
double bench_target_hz(const struct bench *bench);
double bench_open_hz(const struct bench *bench, int band);
int bench_reaches(const struct bench *bench, int band);
void bench_scale(struct bench *bench, double factor);
void bench_slip(struct bench *bench, double offset, uint32_t cycles);

/* failed checks are counted by the harness and told on stderr */
int bench_check(struct bench *bench, int condition, const char *format, ...);
void bench_note(struct bench *bench, const char *format, ...);
void bench_figure(struct bench *bench, const char *name, double value);

#ifdef __cplusplus
}
#endif

#endif
