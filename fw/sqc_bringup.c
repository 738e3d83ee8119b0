/* ==========================================================================
 * sqc_bringup.c: bring-up of sanquadclock through the logic's APB registers
 * ==========================================================================
 * Order: OVR (override values, pump code) and AMP (amplitude override code, the amplitude
 * step's wait) written and read back; CTRL written with the
 * override bits and restart in one transfer, so the sequence starts from RESET with them in
 * force; the sticky flags cleared (after the restart, so that nothing of the run before is
 * left); CTRL read back. Then STATUS is polled every SQC_POLL_US: a lock is due by poll
 * SQC_LOCK_POLLS, READY by poll SQC_READY_POLLS; FAIL ends at once with the logic's code.
 * The logic holds fail != 0 exactly in FAIL and ready exactly in READY (rtl/sqc_seq.sv): a
 * STATUS that breaks either, or names no state, is a bus fault, never a result. The logic's
 * failure codes 1-4 are the return codes of the same values; its AMP_RANGE (5) returns
 * SQC_ERR_AMP_RANGE (8), which follows the host's own codes. */
#include "sqc_bringup.h"

static const sqc_config_t sqc_config_default = SQC_CONFIG_DEFAULT;

static int config_ok(const sqc_config_t *c)
{
    return (c->ctrl & ~SQC_CTRL_OVR_MASK) == 0u && c->band <= SQC_OVR_BAND_MASK
        && c->tail <= SQC_OVR_TAIL_MASK && c->trim <= SQC_OVR_TRIM_MASK
        && c->qflip <= SQC_OVR_QFLIP_MASK && c->icp <= SQC_OVR_ICP_MASK
        && c->amp <= SQC_AMP_CODE_MASK && c->amp_wait <= SQC_AMP_WAIT_MASK;
}

/* A STATUS word the logic can hold. */
static int status_ok(uint32_t st)
{
    uint32_t state = SQC_FIELD(st, STATUS, STATE);
    uint32_t fail = SQC_FIELD(st, STATUS, FAIL);
    int ready = (st & SQC_STATUS_READY) != 0u;

    if (state > SQC_S_AMP_CAL || fail > SQC_F_AMP_RANGE)
        return 0;
    if ((state == SQC_S_FAIL) != (fail != SQC_F_NONE))
        return 0;
    if (ready != (state == SQC_S_READY))
        return 0;
    return (st >> 14) == 0u; /* bits 31:14 read 0 */
}

/* The sequence has passed lock detection and not lost it since. */
static int past_lock(uint32_t state)
{
    return state == SQC_S_LOCKED || state == SQC_S_IQ_TRIM || state == SQC_S_READY;
}

static void decode(sqc_result_t *out)
{
    uint32_t st = out->status, c = out->codes;

    out->state = SQC_FIELD(st, STATUS, STATE);
    out->fail = SQC_FIELD(st, STATUS, FAIL);
    out->ready = (st & SQC_STATUS_READY) != 0u;
    out->locked = (st & SQC_STATUS_LOCKED) != 0u;
    out->lol = (st & SQC_STATUS_LOL) != 0u;
    out->warn = (st & SQC_STATUS_WARN) != 0u;
    out->sense = (st & SQC_STATUS_SENSE) != 0u;
    out->qflip = (st & SQC_STATUS_QFLIP) != 0u;
    out->band = SQC_FIELD(c, CODES, BAND);
    out->tail = SQC_FIELD(c, CODES, TBAND);
    out->trim = SQC_FIELD(out->trimf, TRIMF, TRIM);
    out->count = SQC_FIELD(c, CODES, COUNT);
    out->amp = SQC_FIELD(c, CODES, AMP);
    out->amp_low = (st & SQC_STATUS_AMP_LOW) != 0u;
    out->coarse = SQC_FIELD(out->trimf, TRIMF, COARSE);
    out->flip_q = SQC_FIELD(out->trimf, TRIMF, FLIP_Q);
    out->flip_qb = SQC_FIELD(out->trimf, TRIMF, FLIP_QB);
}

static sqc_rc_t configure(const sqc_io_t *io, const sqc_config_t *cfg)
{
    uint32_t ovr, amp, rb;

    ovr = (cfg->band << SQC_OVR_BAND_SHIFT) | (cfg->tail << SQC_OVR_TAIL_SHIFT)
        | (cfg->trim << SQC_OVR_TRIM_SHIFT) | (cfg->qflip << SQC_OVR_QFLIP_SHIFT)
        | (cfg->icp << SQC_OVR_ICP_SHIFT);
    if (io->write(io->ctx, SQC_A_OVR, ovr) != 0 || io->read(io->ctx, SQC_A_OVR, &rb) != 0 || rb != ovr)
        return SQC_ERR_BUS;
    amp = (cfg->amp << SQC_AMP_CODE_SHIFT) | (cfg->amp_wait << SQC_AMP_WAIT_SHIFT);
    if (io->write(io->ctx, SQC_A_AMP, amp) != 0 || io->read(io->ctx, SQC_A_AMP, &rb) != 0 || rb != amp)
        return SQC_ERR_BUS;
    if (io->write(io->ctx, SQC_A_CTRL, cfg->ctrl | SQC_CTRL_RESTART) != 0)
        return SQC_ERR_BUS;
    if (io->write(io->ctx, SQC_A_STATUS, SQC_STATUS_LOL | SQC_STATUS_WARN) != 0)
        return SQC_ERR_BUS;
    if (io->read(io->ctx, SQC_A_CTRL, &rb) != 0 || rb != cfg->ctrl)
        return SQC_ERR_BUS;
    return SQC_OK;
}

static sqc_rc_t poll(const sqc_io_t *io, sqc_result_t *out)
{
    uint32_t k, st = 0u, state = SQC_S_RESET;

    for (k = 1u; k <= SQC_READY_POLLS; ++k) {
        io->wait_us(io->ctx, SQC_POLL_US);
        out->waited_us += SQC_POLL_US;
        if (io->read(io->ctx, SQC_A_STATUS, &st) != 0)
            return SQC_ERR_BUS;
        out->polls = k;
        out->status = st;
        if (!status_ok(st))
            return SQC_ERR_BUS;
        state = SQC_FIELD(st, STATUS, STATE);
        if (state == SQC_S_FAIL) {
            uint32_t fail = SQC_FIELD(st, STATUS, FAIL);
            return fail == SQC_F_AMP_RANGE ? SQC_ERR_AMP_RANGE
                                           : (sqc_rc_t)fail; /* 1-4: the same codes */
        }
        if (out->lock_polls == 0u && past_lock(state))
            out->lock_polls = k;
        if (state == SQC_S_READY)
            return SQC_OK;
        if (out->lock_polls == 0u && k >= SQC_LOCK_POLLS)
            return SQC_ERR_LOCK_TIMEOUT;
    }
    /* locked in time, not ready in time: still past lock, or lost it and searching again */
    return past_lock(state) ? SQC_ERR_READY_TIMEOUT : SQC_ERR_LOCK_TIMEOUT;
}

sqc_rc_t sqc_bringup(const sqc_io_t *io, const sqc_config_t *cfg, sqc_result_t *out)
{
    static const sqc_result_t zero;
    sqc_rc_t rc;

    if (out == 0)
        return SQC_ERR_ARG;
    *out = zero;
    if (io == 0 || io->read == 0 || io->write == 0 || io->wait_us == 0)
        return SQC_ERR_ARG;
    if (cfg == 0)
        cfg = &sqc_config_default;
    if (!config_ok(cfg))
        return SQC_ERR_ARG;

    rc = configure(io, cfg);
    if (rc == SQC_OK)
        rc = poll(io, out);
    /* the end state: CODES and TRIMF after the last STATUS (a bus fault leaves them 0) */
    if (rc != SQC_ERR_BUS && out->polls > 0u) {
        if (io->read(io->ctx, SQC_A_CODES, &out->codes) != 0
            || io->read(io->ctx, SQC_A_TRIMF, &out->trimf) != 0)
            rc = SQC_ERR_BUS;
    }
    decode(out);
    return rc;
}

const char *sqc_rc_name(int rc)
{
    static const char *const names[] = {
        "OK", "BAND", "LOCK_TIMEOUT", "TRIM_RANGE", "SENSE", "READY_TIMEOUT", "BUS", "ARG",
        "AMP_RANGE"
    };

    if (rc < 0 || rc >= (int)(sizeof names / sizeof names[0]))
        return "?";
    return names[rc];
}
