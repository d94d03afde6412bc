#include <stddef.h>

#include "brusk.h"

#define DEFAULT_INTERVAL  100u
#define DEFAULT_CALIBRATE 1000u
#define DEFAULT_RELOCK    100u

static uint32_t read_register(struct brusk *device, uint32_t address)
{
    return device->bus.read32(device->bus.context, address);
}

static void write_register(struct brusk *device, uint32_t address, uint32_t value)
{
    device->bus.write32(device->bus.context, address, value);
}

static int usable(const struct brusk *device)
{
    return device != NULL && device->bus.read32 != NULL && device->bus.write32 != NULL
           && device->bus.wait != NULL;
}

static void write_control(struct brusk *device, uint32_t control)
{
    device->control = control & BRUSK_CTRL_WRITABLE;
    write_register(device, BRUSK_CTRL, device->control);
}

/* enable low for one transfer returns the sequencer to RESET, so the search starts afresh */
static void start_sequence(struct brusk *device, uint32_t control)
{
    write_control(device, control & ~BRUSK_CTRL_ENABLE_MASK);
    write_control(device, control | BRUSK_CTRL_ENABLE_MASK);
}

static int wait_outcome(struct brusk *device, uint32_t polls)
{
    uint32_t poll;

    for (poll = 0; poll < polls; poll++) {
        uint32_t status = read_register(device, BRUSK_STATUS);
        uint32_t state = BRUSK_FIELD_GET(status, STATUS_STATE);

        if (state == BRUSK_STATE_LOCKED && (status & BRUSK_STATUS_LOCKED_MASK))
            return BRUSK_OK;
        if (state == BRUSK_STATE_CAL_FAIL)
            return BRUSK_ERR_CAL_FAIL;
        if (!(device->control & BRUSK_CTRL_ENABLE_MASK))
            return BRUSK_ERR_DISABLED;
        device->bus.wait(device->bus.context, device->polling.interval);
    }
    return BRUSK_ERR_TIMEOUT;
}

int brusk_init(struct brusk *device, const struct brusk_bus *bus)
{
    if (device == NULL || bus == NULL || bus->read32 == NULL || bus->write32 == NULL || bus->wait == NULL)
        return BRUSK_ERR_ARGUMENT;

    device->bus = *bus;
    device->polling.interval = DEFAULT_INTERVAL;
    device->polling.calibrate = DEFAULT_CALIBRATE;
    device->polling.relock = DEFAULT_RELOCK;
    device->fallback_band = BRUSK_NO_BAND;
    device->failed_band = BRUSK_NO_BAND;
    device->retried = 0;
    device->losses = 0;

    if (read_register(device, BRUSK_ID) != BRUSK_ID_VALUE)
        return BRUSK_ERR_ID;
    device->control = read_register(device, BRUSK_CTRL) & BRUSK_CTRL_WRITABLE;
    device->mode = device->control & (BRUSK_RESTART | BRUSK_MANUAL);
    return BRUSK_OK;
}

int brusk_set_polling(struct brusk *device, const struct brusk_polling *polling)
{
    if (!usable(device) || polling == NULL || polling->interval == 0 || polling->calibrate == 0
        || polling->relock == 0)
        return BRUSK_ERR_ARGUMENT;
    device->polling = *polling;
    return BRUSK_OK;
}

int brusk_enable(struct brusk *device, uint32_t flags)
{
    if (!usable(device) || (flags & ~(uint32_t)(BRUSK_RESTART | BRUSK_MANUAL)) != 0)
        return BRUSK_ERR_ARGUMENT;
    device->mode = flags;
    write_control(device, BRUSK_CTRL_ENABLE_MASK | flags);
    return BRUSK_OK;
}

int brusk_disable(struct brusk *device)
{
    if (!usable(device))
        return BRUSK_ERR_ARGUMENT;
    write_control(device, device->mode);
    return BRUSK_OK;
}

int brusk_set_timing(struct brusk *device, const struct brusk_timing *timing)
{
    if (!usable(device) || timing == NULL || timing->close_timeout == 0)
        return BRUSK_ERR_ARGUMENT;
    write_register(device, BRUSK_TIMING,
                   BRUSK_FIELD_PUT(timing->bias_wait, TIMING_BIAS)
                   | BRUSK_FIELD_PUT(timing->vco_wait, TIMING_VCO)
                   | BRUSK_FIELD_PUT(timing->decision_wait, TIMING_DECISION)
                   | BRUSK_FIELD_PUT(timing->close_timeout, TIMING_CLOSE));
    return BRUSK_OK;
}

int brusk_get_timing(struct brusk *device, struct brusk_timing *timing)
{
    uint32_t value;

    if (!usable(device) || timing == NULL)
        return BRUSK_ERR_ARGUMENT;
    value = read_register(device, BRUSK_TIMING);
    timing->bias_wait = (uint8_t)BRUSK_FIELD_GET(value, TIMING_BIAS);
    timing->vco_wait = (uint8_t)BRUSK_FIELD_GET(value, TIMING_VCO);
    timing->decision_wait = (uint8_t)BRUSK_FIELD_GET(value, TIMING_DECISION);
    timing->close_timeout = (uint8_t)BRUSK_FIELD_GET(value, TIMING_CLOSE);
    return BRUSK_OK;
}

int brusk_set_search(struct brusk *device, const struct brusk_search *search)
{
    if (!usable(device) || search == NULL || search->window == 0
        || search->window > BRUSK_SEARCH_WINDOW_MASK >> BRUSK_SEARCH_WINDOW_SHIFT
        || search->tolerance > BRUSK_SEARCH_TOLERANCE_MASK >> BRUSK_SEARCH_TOLERANCE_SHIFT
        || search->manual_band >= BRUSK_BANDS)
        return BRUSK_ERR_ARGUMENT;
    write_register(device, BRUSK_SEARCH,
                   BRUSK_FIELD_PUT(search->window, SEARCH_WINDOW)
                   | BRUSK_FIELD_PUT(search->tolerance, SEARCH_TOLERANCE)
                   | BRUSK_FIELD_PUT(search->manual_band, SEARCH_MANUAL_BAND));
    return BRUSK_OK;
}

int brusk_get_search(struct brusk *device, struct brusk_search *search)
{
    uint32_t value;

    if (!usable(device) || search == NULL)
        return BRUSK_ERR_ARGUMENT;
    value = read_register(device, BRUSK_SEARCH);
    search->window = (uint16_t)BRUSK_FIELD_GET(value, SEARCH_WINDOW);
    search->tolerance = (uint8_t)BRUSK_FIELD_GET(value, SEARCH_TOLERANCE);
    search->manual_band = (uint8_t)BRUSK_FIELD_GET(value, SEARCH_MANUAL_BAND);
    return BRUSK_OK;
}

int brusk_set_fallback_band(struct brusk *device, int band)
{
    if (!usable(device) || band < BRUSK_NO_BAND || band >= (int)BRUSK_BANDS)
        return BRUSK_ERR_ARGUMENT;
    device->fallback_band = band;
    return BRUSK_OK;
}

int brusk_read_status(struct brusk *device, struct brusk_status *status)
{
    uint32_t value;

    if (!usable(device) || status == NULL)
        return BRUSK_ERR_ARGUMENT;
    value = read_register(device, BRUSK_STATUS);
    status->state = (uint8_t)BRUSK_FIELD_GET(value, STATUS_STATE);
    status->locked = (uint8_t)BRUSK_FIELD_GET(value, STATUS_LOCKED);
    status->loss_of_lock = (uint8_t)BRUSK_FIELD_GET(value, STATUS_LOST);
    status->cal_fail = (uint8_t)BRUSK_FIELD_GET(value, STATUS_CAL_FAIL);
    status->band = (uint8_t)BRUSK_FIELD_GET(value, STATUS_BAND);
    return BRUSK_OK;
}

int brusk_state(struct brusk *device)
{
    if (!usable(device))
        return BRUSK_ERR_ARGUMENT;
    return (int)BRUSK_FIELD_GET(read_register(device, BRUSK_STATUS), STATUS_STATE);
}

int brusk_band(struct brusk *device)
{
    if (!usable(device))
        return BRUSK_ERR_ARGUMENT;
    return (int)BRUSK_FIELD_GET(read_register(device, BRUSK_STATUS), STATUS_BAND);
}

/* A search that fails is retried once in manual mode on the last band that locked, when one is
   known. The search can miss a band that still locks, for example when the tank has drifted since
   the last lock but its fine range reaches the target. */
int brusk_calibrate(struct brusk *device)
{
    uint32_t control;
    uint32_t state;
    int result;

    if (!usable(device))
        return BRUSK_ERR_ARGUMENT;

    device->retried = 0;
    device->failed_band = BRUSK_NO_BAND;
    control = BRUSK_CTRL_ENABLE_MASK | device->mode;

    /* a sequence that brusk_enable started and that is still on its way is waited for */
    state = (uint32_t)brusk_state(device);
    if (device->control != control || state == BRUSK_STATE_RESET || state == BRUSK_STATE_LOCKED
        || state == BRUSK_STATE_CAL_FAIL)
        start_sequence(device, control);

    result = wait_outcome(device, device->polling.calibrate);
    if (result == BRUSK_OK && !(device->mode & BRUSK_MANUAL))
        device->fallback_band = brusk_band(device);
    if (result != BRUSK_ERR_CAL_FAIL)
        return result;

    device->failed_band = brusk_band(device);
    if ((device->mode & BRUSK_MANUAL) || device->fallback_band == BRUSK_NO_BAND)
        return BRUSK_ERR_CAL_FAIL;

    write_register(device, BRUSK_SEARCH,
                   (read_register(device, BRUSK_SEARCH) & ~BRUSK_SEARCH_MANUAL_BAND_MASK)
                   | BRUSK_FIELD_PUT(device->fallback_band, SEARCH_MANUAL_BAND));
    device->retried = 1;
    start_sequence(device, control | BRUSK_MANUAL);
    result = wait_outcome(device, device->polling.calibrate);
    return result == BRUSK_OK ? BRUSK_LOCKED_MANUAL : result;
}

int brusk_wait_lock(struct brusk *device, uint32_t polls)
{
    if (!usable(device))
        return BRUSK_ERR_ARGUMENT;
    return wait_outcome(device, polls != 0 ? polls : device->polling.calibrate);
}

/* The sticky bit is cleared as soon as it is seen, so that a second loss during the recovery
   shows at the next call. A loop that has not come back within the relock polls, or whose
   restarted search failed, is calibrated again. */
int brusk_service_lock(struct brusk *device, struct brusk_lock_event *event)
{
    struct brusk_lock_event seen = {0, 0, 0};
    uint32_t status;
    uint32_t state;
    int result;

    if (!usable(device))
        return BRUSK_ERR_ARGUMENT;

    status = read_register(device, BRUSK_STATUS);
    state = BRUSK_FIELD_GET(status, STATUS_STATE);
    if (status & BRUSK_STATUS_LOST_MASK) {
        seen.lost = 1;
        device->losses++;
        write_register(device, BRUSK_STATUS, BRUSK_STATUS_LOST_MASK);
        seen.cleared = !(read_register(device, BRUSK_STATUS) & BRUSK_STATUS_LOST_MASK);
        result = wait_outcome(device, device->polling.relock);
    } else if (state == BRUSK_STATE_LOCKED && (status & BRUSK_STATUS_LOCKED_MASK)) {
        result = BRUSK_OK;
    } else {
        result = wait_outcome(device, device->polling.relock);
    }

    if (result == BRUSK_ERR_TIMEOUT || result == BRUSK_ERR_CAL_FAIL) {
        seen.restarted = 1;
        result = brusk_calibrate(device);
    }
    if (result == BRUSK_OK && seen.lost)
        result = BRUSK_RELOCKED;

    if (event != NULL)
        *event = seen;
    return result;
}
