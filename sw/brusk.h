#ifndef BRUSK_H
#define BRUSK_H

#include <stdint.h>

#include "brusk_regs.h"

#ifdef __cplusplus
extern "C" {
#endif

/* negative codes are errors */
enum brusk_result {
    BRUSK_OK = 0,
    BRUSK_LOCKED_MANUAL = 1,
    BRUSK_RELOCKED = 2,
    BRUSK_ERR_ARGUMENT = -1,
    BRUSK_ERR_ID = -2,
    BRUSK_ERR_CAL_FAIL = -3,
    BRUSK_ERR_TIMEOUT = -4,
    BRUSK_ERR_DISABLED = -5
};

/* mode flags of brusk_enable */
#define BRUSK_RESTART BRUSK_CTRL_RESTART_MASK
#define BRUSK_MANUAL  BRUSK_CTRL_MANUAL_MASK

#define BRUSK_NO_BAND (-1)

struct brusk_bus {
    uint32_t (*read32)(void *context, uint32_t address);
    void (*write32)(void *context, uint32_t address, uint32_t value);
    void (*wait)(void *context, uint32_t cycles);
    void *context;
};

struct brusk_timing {
    uint8_t bias_wait;
    uint8_t vco_wait;
    uint8_t decision_wait;
    uint8_t close_timeout;
};

struct brusk_search {
    uint16_t window;
    uint8_t tolerance;
    uint8_t manual_band;
};

struct brusk_status {
    uint8_t state;
    uint8_t locked;
    uint8_t loss_of_lock;
    uint8_t cal_fail;
    uint8_t band;
};

struct brusk_polling {
    uint32_t interval;
    uint32_t calibrate;
    uint32_t relock;
};

struct brusk_lock_event {
    uint8_t lost;
    uint8_t cleared;
    uint8_t restarted;
};

struct brusk {
    struct brusk_bus bus;
    struct brusk_polling polling;
    uint32_t mode;
    uint32_t control;
    int fallback_band;
    int failed_band;
    uint8_t retried;
    uint32_t losses;
};

int brusk_init(struct brusk *device, const struct brusk_bus *bus);
int brusk_set_polling(struct brusk *device, const struct brusk_polling *polling);

int brusk_enable(struct brusk *device, uint32_t flags);
int brusk_disable(struct brusk *device);

int brusk_set_timing(struct brusk *device, const struct brusk_timing *timing);
int brusk_get_timing(struct brusk *device, struct brusk_timing *timing);
int brusk_set_search(struct brusk *device, const struct brusk_search *search);
int brusk_get_search(struct brusk *device, struct brusk_search *search);
int brusk_set_fallback_band(struct brusk *device, int band);

int brusk_read_status(struct brusk *device, struct brusk_status *status);
int brusk_state(struct brusk *device);
int brusk_band(struct brusk *device);

int brusk_calibrate(struct brusk *device);
int brusk_wait_lock(struct brusk *device, uint32_t polls);
int brusk_service_lock(struct brusk *device, struct brusk_lock_event *event);

#ifdef __cplusplus
}
#endif

#endif
