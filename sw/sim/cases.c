#include <math.h>
#include <stddef.h>

#include "bench.h"

#define LOCK_TIME_LIMIT_US 30.0

/* past the closing time-out of 1000 cycles, so that a loss of lock restarts the search */
#define PAST_CLOSING 1100u

static const char *result_name(int result)
{
    switch (result) {
    case BRUSK_OK:
        return "BRUSK_OK";
    case BRUSK_LOCKED_MANUAL:
        return "BRUSK_LOCKED_MANUAL";
    case BRUSK_RELOCKED:
        return "BRUSK_RELOCKED";
    case BRUSK_ERR_ARGUMENT:
        return "BRUSK_ERR_ARGUMENT";
    case BRUSK_ERR_ID:
        return "BRUSK_ERR_ID";
    case BRUSK_ERR_CAL_FAIL:
        return "BRUSK_ERR_CAL_FAIL";
    case BRUSK_ERR_TIMEOUT:
        return "BRUSK_ERR_TIMEOUT";
    case BRUSK_ERR_DISABLED:
        return "BRUSK_ERR_DISABLED";
    default:
        return "unknown";
    }
}

static double count_of(struct bench *bench, int band, unsigned window)
{
    return bench_open_hz(bench, band) / bench_target_hz(bench) * window;
}

/* the band whose frequency at the search voltage lies nearest the target, on a log scale */
static int nearest_band(struct bench *bench)
{
    int band;
    int best = 0;

    for (band = 1; band < (int)BRUSK_BANDS; band++)
        if (fabs(log(bench_open_hz(bench, band) / bench_target_hz(bench)))
            < fabs(log(bench_open_hz(bench, best) / bench_target_hz(bench))))
            best = band;
    return best;
}

/* A tie of two counts on opposite sides of the window keeps the first code of the bit search, so
   the neighbour of the nearest band is accepted when its own count lies within the tolerance. */
static int check_band(struct bench *bench, unsigned band, const struct brusk_search *search, const char *when)
{
    int nearest = nearest_band(bench);
    double error = fabs(count_of(bench, (int)band, search->window) - search->window);
    int failed = 0;

    bench_note(bench, "%s: band %u kept, band %d nearest, kept band %.2f counts from the window", when, band,
               nearest, error);
    failed += bench_check(bench, (int)band == nearest || (int)band == nearest - 1 || (int)band == nearest + 1,
                          "%s: kept band %u, the nearest is %d", when, band, nearest);
    failed += bench_check(bench, error <= search->tolerance, "%s: kept band %u is %.2f counts off, tolerance %u",
                          when, band, error, search->tolerance);
    return failed;
}

static int start_driver(struct bench *bench, struct brusk *device)
{
    struct brusk_bus bus = bench_bus(bench);
    int result = brusk_init(device, &bus);

    return bench_check(bench, result == BRUSK_OK, "brusk_init gave %s", result_name(result));
}

static int loop_open(struct bench *bench, const char *when)
{
    struct bench_pins pins;
    int failed = 0;

    bench_pins(bench, &pins);
    failed += bench_check(bench, pins.hold == 1 && pins.cp_en == 0,
                          "loop not open %s: hold %d, cp_en %d", when, pins.hold, pins.cp_en);
    failed += bench_check(bench, pins.locked == 0, "locked high %s", when);
    return failed;
}

static int cold_start(struct bench *bench)
{
    struct brusk device;
    struct brusk_search search;
    struct brusk_status status;
    struct bench_pins pins;
    int failed = start_driver(bench, &device);
    uint32_t count = 0;
    int matched;
    int band;
    int result;
    double lock_us;

    failed += bench_check(bench, brusk_get_search(&device, &search) == BRUSK_OK, "brusk_get_search failed");
    result = brusk_enable(&device, 0);
    failed += bench_check(bench, result == BRUSK_OK, "brusk_enable gave %s", result_name(result));
    result = brusk_calibrate(&device);
    failed += bench_check(bench, result == BRUSK_OK, "brusk_calibrate gave %s", result_name(result));
    result = brusk_wait_lock(&device, 0);
    failed += bench_check(bench, result == BRUSK_OK, "brusk_wait_lock gave %s", result_name(result));

    brusk_read_status(&device, &status);
    bench_pins(bench, &pins);
    failed += bench_check(bench, status.state == BRUSK_STATE_LOCKED, "state %u, LOCKED expected", status.state);
    failed += bench_check(bench, status.locked == 1 && pins.locked == 1,
                          "locked flag %u, locked pin %d", status.locked, pins.locked);
    failed += bench_check(bench, pins.hold == 0 && pins.cp_en == 1, "loop not closed: hold %d, cp_en %d",
                          pins.hold, pins.cp_en);
    failed += bench_check(bench, status.loss_of_lock == 0 && status.cal_fail == 0,
                          "loss of lock %u, cal_fail %u after a clean lock", status.loss_of_lock,
                          status.cal_fail);

    failed += bench_check(bench, status.band == pins.band, "STATUS band %u, band pins %d", status.band, pins.band);
    failed += check_band(bench, status.band, &search, "cold start");

    /* the last count was made on the kept band or a neighbour, so it must match one of their laws */
    failed += bench_check(bench, bench_transfer(bench, BRUSK_COUNT, 0, 0, &count) == 0, "COUNT read gave pslverr");
    matched = 0;
    for (band = (int)status.band - 1; band <= (int)status.band + 1; band++)
        if (band >= 0 && band < (int)BRUSK_BANDS && fabs(count - count_of(bench, band, search.window)) < 1)
            matched = 1;
    failed += bench_check(bench, matched, "COUNT reads %u, which no band next to %u gives", count, status.band);

    if (bench_check(bench, bench_enable_ps(bench) != 0 && bench_lock_ps(bench) > bench_enable_ps(bench),
                    "no lock seen after the enable")) {
        failed++;
    } else {
        lock_us = (double)(bench_lock_ps(bench) - bench_enable_ps(bench)) * 1e-6;
        bench_figure(bench, "lock_time_us", lock_us);
        failed += bench_check(bench, lock_us <= LOCK_TIME_LIMIT_US, "lock took %.2f us", lock_us);
    }
    failed += bench_check(bench, device.fallback_band == (int)status.band,
                          "driver kept fallback band %d after locking on %u", device.fallback_band, status.band);
    return failed;
}

static int forced_cal_fail(struct bench *bench)
{
    struct brusk device;
    struct brusk_search search;
    struct brusk_status status;
    int failed;
    int result;
    int band;
    int reaching = 0;

    /* every band 15 % fast: band 31 counts about 269 at W = 256 and its fine range stops short of the target */
    bench_scale(bench, 1.15);
    failed = start_driver(bench, &device);
    brusk_get_search(&device, &search);
    for (band = 0; band < (int)BRUSK_BANDS; band++)
        if (fabs(count_of(bench, band, search.window) - search.window) <= search.tolerance + 1
            || bench_reaches(bench, band))
            reaching++;
    failed += bench_check(bench, reaching == 0, "%d bands still reach the target, the case needs none",
                          reaching);

    /* no band known from an earlier lock: the search fails and nothing is retried */
    brusk_enable(&device, 0);
    result = brusk_calibrate(&device);
    failed += bench_check(bench, result == BRUSK_ERR_CAL_FAIL, "brusk_calibrate gave %s, BRUSK_ERR_CAL_FAIL "
                          "expected", result_name(result));
    failed += bench_check(bench, device.retried == 0, "retried without a known band");
    brusk_read_status(&device, &status);
    failed += bench_check(bench, status.state == BRUSK_STATE_CAL_FAIL && status.cal_fail == 1,
                          "state %u, cal_fail %u", status.state, status.cal_fail);
    failed += bench_check(bench, device.failed_band == (int)status.band && status.band == BRUSK_BANDS - 1,
                          "search ended on band %u, driver reports %d, band 31 expected", status.band,
                          device.failed_band);
    failed += loop_open(bench, "in CAL_FAIL");
    bench_run(bench, 2000);
    failed += loop_open(bench, "20 us after CAL_FAIL");
    failed += bench_check(bench, brusk_state(&device) == BRUSK_STATE_CAL_FAIL, "CAL_FAIL left without a restart");

    /* a band known from an earlier lock gets one manual retry, which rails and fails too */
    brusk_set_fallback_band(&device, 17);
    result = brusk_calibrate(&device);
    failed += bench_check(bench, result == BRUSK_ERR_CAL_FAIL, "brusk_calibrate with a fallback band gave %s",
                          result_name(result));
    failed += bench_check(bench, device.retried == 1, "no manual retry on the fallback band");
    brusk_read_status(&device, &status);
    failed += bench_check(bench, status.state == BRUSK_STATE_CAL_FAIL && status.band == 17,
                          "after the retry: state %u, band %u", status.state, status.band);
    failed += loop_open(bench, "after the manual retry");
    failed += bench_check(bench, bench_lock_losses(bench) == 0 && bench_lock_ps(bench) == 0,
                          "lock declared while no band reaches the target");
    return failed;
}

static int loss_recovery(struct bench *bench)
{
    struct brusk device;
    struct brusk_lock_event event;
    struct brusk_search search;
    struct bench_pins pins;
    uint32_t status = 0;
    int failed = start_driver(bench, &device);
    int result;

    brusk_get_search(&device, &search);
    brusk_enable(&device, BRUSK_RESTART);
    result = brusk_calibrate(&device);
    failed += bench_check(bench, result == BRUSK_OK, "first lock: brusk_calibrate gave %s", result_name(result));
    failed += check_band(bench, (unsigned)brusk_band(&device), &search, "first lock");
    bench_run(bench, PAST_CLOSING);
    bench_transfer(bench, BRUSK_STATUS, 0, 0, &status);
    failed += bench_check(bench, (status & (BRUSK_STATUS_LOST_MASK | BRUSK_STATUS_LOCKED_MASK))
                                     == BRUSK_STATUS_LOCKED_MASK,
                          "STATUS 0x%08x before the slip", status);

    /* the closed loop runs 3 % fast, beyond the fine range, until the search reopens it */
    bench_slip(bench, 0.03, 2000);
    bench_run(bench, 300);
    bench_pins(bench, &pins);
    failed += bench_check(bench, pins.locked == 0 && bench_lock_losses(bench) == 1,
                          "slip gave %u losses of lock, locked %d", bench_lock_losses(bench), pins.locked);
    bench_transfer(bench, BRUSK_STATUS, 0, 0, &status);
    failed += bench_check(bench, (status & BRUSK_STATUS_LOST_MASK) != 0, "sticky bit not set: STATUS 0x%08x",
                          status);

    result = brusk_service_lock(&device, &event);
    failed += bench_check(bench, result == BRUSK_RELOCKED, "brusk_service_lock gave %s, BRUSK_RELOCKED "
                          "expected", result_name(result));
    failed += bench_check(bench, event.lost == 1 && event.cleared == 1 && event.restarted == 0,
                          "event lost %u, cleared %u, restarted %u", event.lost, event.cleared, event.restarted);
    failed += bench_check(bench, device.losses == 1, "driver counted %u losses", device.losses);

    bench_transfer(bench, BRUSK_STATUS, 0, 0, &status);
    bench_pins(bench, &pins);
    failed += bench_check(bench, (status & BRUSK_STATUS_LOST_MASK) == 0, "sticky bit set after the clear: "
                          "STATUS 0x%08x", status);
    failed += bench_check(bench, BRUSK_FIELD_GET(status, STATUS_STATE) == BRUSK_STATE_LOCKED
                                     && (status & BRUSK_STATUS_LOCKED_MASK) && pins.locked == 1,
                          "not locked again: STATUS 0x%08x, locked pin %d", status, pins.locked);
    failed += check_band(bench, BRUSK_FIELD_GET(status, STATUS_BAND), &search, "relock");

    /* the lock must hold once the slip is over */
    bench_run(bench, 2000);
    bench_transfer(bench, BRUSK_STATUS, 0, 0, &status);
    failed += bench_check(bench, (status & (BRUSK_STATUS_LOST_MASK | BRUSK_STATUS_LOCKED_MASK))
                                     == BRUSK_STATUS_LOCKED_MASK,
                          "STATUS 0x%08x 20 us after relocking", status);
    return failed;
}

enum access { READ_WRITE, READ_ONLY, WRITE_ONE_CLEAR };

struct field {
    const char *name;
    uint32_t address;
    unsigned shift;
    unsigned width;
    enum access access;
    uint32_t reset;
};

static const struct field fields[] = {
    {"CTRL.enable", BRUSK_CTRL, BRUSK_CTRL_ENABLE_SHIFT, 1, READ_WRITE, 0},
    {"CTRL.restart", BRUSK_CTRL, BRUSK_CTRL_RESTART_SHIFT, 1, READ_WRITE, 0},
    {"CTRL.manual", BRUSK_CTRL, BRUSK_CTRL_MANUAL_SHIFT, 1, READ_WRITE, 0},
    {"STATUS.state", BRUSK_STATUS, BRUSK_STATUS_STATE_SHIFT, 3, READ_ONLY, BRUSK_STATE_RESET},
    {"STATUS.locked", BRUSK_STATUS, BRUSK_STATUS_LOCKED_SHIFT, 1, READ_ONLY, 0},
    {"STATUS.loss_of_lock", BRUSK_STATUS, BRUSK_STATUS_LOST_SHIFT, 1, WRITE_ONE_CLEAR, 0},
    {"STATUS.cal_fail", BRUSK_STATUS, BRUSK_STATUS_CAL_FAIL_SHIFT, 1, READ_ONLY, 0},
    {"STATUS.band", BRUSK_STATUS, BRUSK_STATUS_BAND_SHIFT, 5, READ_ONLY, BRUSK_RESET_BAND},
    {"TIMING.bias_wait", BRUSK_TIMING, BRUSK_TIMING_BIAS_SHIFT, 8, READ_WRITE, BRUSK_RESET_BIAS_WAIT},
    {"TIMING.vco_wait", BRUSK_TIMING, BRUSK_TIMING_VCO_SHIFT, 8, READ_WRITE, BRUSK_RESET_VCO_WAIT},
    {"TIMING.decision_wait", BRUSK_TIMING, BRUSK_TIMING_DECISION_SHIFT, 8, READ_WRITE, BRUSK_RESET_DECISION_WAIT},
    {"TIMING.close_timeout", BRUSK_TIMING, BRUSK_TIMING_CLOSE_SHIFT, 8, READ_WRITE, BRUSK_RESET_CLOSE_TIMEOUT},
    {"SEARCH.window", BRUSK_SEARCH, BRUSK_SEARCH_WINDOW_SHIFT, 10, READ_WRITE, BRUSK_RESET_WINDOW},
    {"SEARCH.tolerance", BRUSK_SEARCH, BRUSK_SEARCH_TOLERANCE_SHIFT, 4, READ_WRITE, BRUSK_RESET_TOLERANCE},
    {"SEARCH.manual_band", BRUSK_SEARCH, BRUSK_SEARCH_MANUAL_BAND_SHIFT, 5, READ_WRITE, BRUSK_RESET_BAND},
    {"COUNT.value", BRUSK_COUNT, BRUSK_COUNT_VALUE_SHIFT, 12, READ_ONLY, 0},
    {"ID.value", BRUSK_ID, 0, 32, READ_ONLY, BRUSK_ID_VALUE},
};

#define FIELD_COUNT (sizeof fields / sizeof fields[0])

struct register_reset {
    uint32_t address;
    uint32_t value;
};

static const struct register_reset resets[] = {
    {BRUSK_CTRL, BRUSK_CTRL_RESET},     {BRUSK_STATUS, BRUSK_STATUS_RESET}, {BRUSK_TIMING, BRUSK_TIMING_RESET},
    {BRUSK_SEARCH, BRUSK_SEARCH_RESET}, {BRUSK_COUNT, BRUSK_COUNT_RESET},   {BRUSK_ID, BRUSK_ID_RESET},
};

#define REGISTER_COUNT (sizeof resets / sizeof resets[0])

static const uint32_t unmapped[] = {0x01, 0x02, 0x03, 0x05, 0x0B, 0x18, 0x1C, 0x40, 0x80, 0xFC};

#define UNMAPPED_COUNT (sizeof unmapped / sizeof unmapped[0])

static uint32_t field_mask(const struct field *field)
{
    return field->width == 32 ? 0xFFFFFFFFu : ((1u << field->width) - 1u) << field->shift;
}

static int read_checked(struct bench *bench, uint32_t address, uint32_t *value)
{
    int error = bench_transfer(bench, address, 0, 0, value);

    return bench_check(bench, error == 0, "read of mapped 0x%02x gave pslverr", address);
}

static int write_checked(struct bench *bench, uint32_t address, uint32_t value)
{
    int error = bench_transfer(bench, address, 1, value, NULL);

    return bench_check(bench, error == 0, "write of mapped 0x%02x gave pslverr", address);
}

/* every writable field with walking ones and all ones, the rest of its register held */
static int walk_field(struct bench *bench, const struct field *field)
{
    uint32_t mask = field_mask(field);
    uint32_t before;
    uint32_t after;
    uint32_t pattern;
    unsigned bit;
    int failed = read_checked(bench, field->address, &before);

    for (bit = 0; bit <= field->width; bit++) {
        pattern = bit < field->width ? 1u << bit : (1u << field->width) - 1u;
        failed += write_checked(bench, field->address, (before & ~mask) | ((pattern << field->shift) & mask));
        failed += read_checked(bench, field->address, &after);
        failed += bench_check(bench, ((after & mask) >> field->shift) == pattern, "%s: wrote 0x%x, read 0x%x",
                              field->name, pattern, (after & mask) >> field->shift);
        failed += bench_check(bench, (after & ~mask) == (before & ~mask),
                              "%s: writing 0x%x changed other bits from 0x%08x to 0x%08x", field->name,
                              pattern, before & ~mask, after & ~mask);
    }
    failed += write_checked(bench, field->address, before);
    return failed;
}

static int registers(struct bench *bench)
{
    struct brusk device;
    struct brusk_timing timing = {7, 9, 11, 13};
    struct brusk_timing timing_back;
    struct brusk_search search = {300, 5, 21};
    struct brusk_search search_back;
    struct bench_pins pins;
    uint32_t value;
    uint32_t before;
    uint32_t after;
    unsigned k;
    unsigned j;
    int failed = 0;

    /* reset values, whole registers and field by field */
    for (k = 0; k < REGISTER_COUNT; k++) {
        failed += read_checked(bench, resets[k].address, &value);
        failed += bench_check(bench, value == resets[k].value, "0x%02x reads 0x%08x after reset, 0x%08x expected",
                              resets[k].address, value, resets[k].value);
    }
    for (k = 0; k < FIELD_COUNT; k++) {
        failed += read_checked(bench, fields[k].address, &value);
        value = (value & field_mask(&fields[k])) >> fields[k].shift;
        failed += bench_check(bench, value == fields[k].reset, "%s reads %u after reset, %u expected",
                              fields[k].name, value, fields[k].reset);
    }

    /* CTRL enable last, since it starts the sequence */
    for (k = FIELD_COUNT; k-- > 0;)
        if (fields[k].access == READ_WRITE)
            failed += walk_field(bench, &fields[k]);

    /* clearing enable returns the sequence to RESET with every block off */
    bench_run(bench, 2);
    failed += read_checked(bench, BRUSK_STATUS, &value);
    failed += bench_check(bench, value == BRUSK_STATUS_RESET, "STATUS 0x%08x after enable was cleared", value);
    failed += loop_open(bench, "after enable was cleared");
    bench_pins(bench, &pins);
    failed += bench_check(bench, pins.en_bias == 0 && pins.en_vco == 0 && pins.band == (int)BRUSK_RESET_BAND,
                          "after enable was cleared: en_bias %d, en_vco %d, band %d", pins.en_bias, pins.en_vco,
                          pins.band);

    /* all ones then zeros on every register: unused bits read 0, read-only fields hold */
    for (k = 0; k < REGISTER_COUNT; k++) {
        uint32_t address = resets[k].address;
        uint32_t cleared = address == BRUSK_STATUS ? BRUSK_STATUS_W1C : 0u;
        uint32_t writable = 0;
        uint32_t fixed = 0;

        if (address == BRUSK_CTRL)
            continue;
        for (j = 0; j < FIELD_COUNT; j++)
            if (fields[j].address == address) {
                if (fields[j].access == READ_WRITE)
                    writable |= field_mask(&fields[j]);
                else
                    fixed |= field_mask(&fields[j]);
            }
        failed += read_checked(bench, address, &before);
        failed += write_checked(bench, address, 0xFFFFFFFFu);
        failed += read_checked(bench, address, &after);
        failed += bench_check(bench, after == (writable | (before & fixed & ~cleared)),
                              "0x%02x: all ones read back 0x%08x, 0x%08x expected", address, after,
                              writable | (before & fixed & ~cleared));
        failed += write_checked(bench, address, 0);
        failed += read_checked(bench, address, &after);
        failed += bench_check(bench, (after & fixed) == (before & fixed & ~cleared),
                              "0x%02x: writing zeros moved read-only bits to 0x%08x", address, after & fixed);
        failed += write_checked(bench, address, resets[k].value);
    }
    failed += write_checked(bench, BRUSK_CTRL, ~BRUSK_CTRL_WRITABLE);
    failed += read_checked(bench, BRUSK_CTRL, &value);
    failed += bench_check(bench, value == 0, "CTRL reads 0x%08x after writing its unused bits", value);

    /* identity, through the driver too */
    failed += read_checked(bench, BRUSK_ID, &value);
    failed += bench_check(bench, value == BRUSK_ID_VALUE, "ID reads 0x%08x", value);
    failed += start_driver(bench, &device);

    /* driver round trips */
    failed += bench_check(bench, brusk_set_timing(&device, &timing) == BRUSK_OK, "brusk_set_timing failed");
    brusk_get_timing(&device, &timing_back);
    failed += bench_check(bench, timing_back.bias_wait == 7 && timing_back.vco_wait == 9
                                     && timing_back.decision_wait == 11 && timing_back.close_timeout == 13,
                          "timing read back %u %u %u %u", timing_back.bias_wait, timing_back.vco_wait,
                          timing_back.decision_wait, timing_back.close_timeout);
    failed += bench_check(bench, brusk_set_search(&device, &search) == BRUSK_OK, "brusk_set_search failed");
    brusk_get_search(&device, &search_back);
    failed += bench_check(bench, search_back.window == 300 && search_back.tolerance == 5
                                     && search_back.manual_band == 21,
                          "search read back %u %u %u", search_back.window, search_back.tolerance,
                          search_back.manual_band);
    search.manual_band = 32;
    failed += bench_check(bench, brusk_set_search(&device, &search) == BRUSK_ERR_ARGUMENT,
                          "brusk_set_search took band 32");
    search.manual_band = 21;
    search.window = 1024;
    failed += bench_check(bench, brusk_set_search(&device, &search) == BRUSK_ERR_ARGUMENT,
                          "brusk_set_search took a window of 1024");
    failed += write_checked(bench, BRUSK_TIMING, BRUSK_TIMING_RESET);
    failed += write_checked(bench, BRUSK_SEARCH, BRUSK_SEARCH_RESET);

    /* unmapped addresses: pslverr on reads and writes, nothing changes */
    for (k = 0; k < UNMAPPED_COUNT; k++) {
        failed += bench_check(bench, bench_transfer(bench, unmapped[k], 0, 0, &value) == 1,
                              "read of unmapped 0x%02x gave no pslverr", unmapped[k]);
        failed += bench_check(bench, bench_transfer(bench, unmapped[k], 1, 0xFFFFFFFFu, NULL) == 1,
                              "write of unmapped 0x%02x gave no pslverr", unmapped[k]);
    }
    for (k = 0; k < REGISTER_COUNT; k++) {
        failed += read_checked(bench, resets[k].address, &value);
        failed += bench_check(bench, value == resets[k].value, "0x%02x reads 0x%08x after the unmapped writes",
                              resets[k].address, value);
    }
    return failed;
}

const struct bench_case bench_cases[] = {
    {"cold_start", cold_start},
    {"forced_cal_fail", forced_cal_fail},
    {"loss_recovery", loss_recovery},
    {"registers", registers},
};

const unsigned bench_case_count = sizeof bench_cases / sizeof bench_cases[0];
