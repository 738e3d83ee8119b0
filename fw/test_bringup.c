/* ==========================================================================
 * test_bringup.c: unit tests of sqc_bringup() on a fake register file
 * ==========================================================================
 * The fake holds CTRL, OVR and AMP as rtl/sqc_regs.sv does (restart reads 0, unused bits read 0,
 * PSLVERR on any other address) and plays the sequencer from a script: the state it enters
 * at each time after the last restart, with its failure code, and the codes it shows. Time
 * advances by the waits and by 24 ns an APB transfer (three reference cycles). Each test
 * checks the return code, the end state in the out-struct, the poll counts against the
 * budget, and the transfers made. The last line is "N passed, N failed". */
#include <stdio.h>
#include <string.h>

#include "sqc_bringup.h"

#define OVR_BITS 0x0713FFFFu /* OVR bits with a register behind them */
#define AMP_BITS 0x00001F1Fu /* AMP bits with a register behind them */
#define T_APB_NS 24u

struct step {
    unsigned t_ns;  /* from the restart */
    unsigned state; /* enum sqc_state */
    unsigned fail;  /* enum sqc_fail */
    unsigned lol;   /* a loss-of-lock event on entering */
};

struct fake {
    const struct step *script;
    int nsteps;
    uint32_t codes, trimf, sense, locked_states; /* shown from lock on */
    uint32_t ctrl, ovr, amp;
    uint32_t amp_low;   /* the amplitude step's warning, shown from lock on */
    unsigned long t_ns, t_restart;
    int restarted, lol_st, warn_st, lol_seen_step;
    /* faults */
    uint32_t err_addr;     /* an access to this address answers PSLVERR (0xFF: none) */
    int err_after;         /* ... from this access of it on (0: the first) */
    uint32_t ovr_stuck0;   /* OVR bits that read 0 */
    uint32_t amp_stuck0;   /* AMP bits that read 0 */
    uint32_t status_xor;   /* bits turned in every STATUS read */
    /* record */
    int n_acc, n_wait, err_seen;
    uint32_t wr_addr[16], wr_data[16];
    int n_wr;
    int acc_of[0x20];
};

static void fake_init(struct fake *f, const struct step *s, int n)
{
    memset(f, 0, sizeof *f);
    f->script = s;
    f->nsteps = n;
    f->err_addr = 0xFFu;
    f->ovr = (SQC_OVR_ICP_RESET << SQC_OVR_ICP_SHIFT) | (SQC_OVR_TRIM_RESET << SQC_OVR_TRIM_SHIFT);
    f->amp = (SQC_AMP_CODE_RESET << SQC_AMP_CODE_SHIFT) | (SQC_AMP_WAIT_RESET << SQC_AMP_WAIT_SHIFT);
    f->codes = (6u << SQC_CODES_BAND_SHIFT) | (5u << SQC_CODES_TBAND_SHIFT)
             | (257u << SQC_CODES_COUNT_SHIFT) | (19u << SQC_CODES_AMP_SHIFT);
    f->trimf = (27u << SQC_TRIMF_FLIP_Q_SHIFT) | (31u << SQC_TRIMF_FLIP_QB_SHIFT)
             | (9u << SQC_TRIMF_COARSE_SHIFT) | (SQC_TRIM_CODE(9u, 29u) << SQC_TRIMF_TRIM_SHIFT);
    f->sense = 1u;
    f->lol_seen_step = -1;
}

/* The script's step in force now (-1: before the first). */
static int fake_step(struct fake *f)
{
    int i, k = -1;
    unsigned long t = f->t_ns - f->t_restart;

    if (!f->restarted)
        return -1;
    for (i = 0; i < f->nsteps; ++i)
        if (f->script[i].t_ns <= t)
            k = i;
    /* a loss-of-lock event sets the sticky flag once, when its step is first in force */
    if (k >= 0 && f->script[k].lol && k > f->lol_seen_step) {
        f->lol_st = 1;
        f->lol_seen_step = k;
    }
    return k;
}

static uint32_t fake_status(struct fake *f)
{
    int k = fake_step(f);
    uint32_t state = k < 0 ? SQC_S_RESET : f->script[k].state;
    uint32_t fail = k < 0 ? SQC_F_NONE : f->script[k].fail;
    uint32_t st = (state << SQC_STATUS_STATE_SHIFT) | (fail << SQC_STATUS_FAIL_SHIFT);

    if (state == SQC_S_READY)
        st |= SQC_STATUS_READY;
    if (state == SQC_S_LOCKED || state == SQC_S_IQ_TRIM || state == SQC_S_READY)
        st |= SQC_STATUS_LOCKED;
    if (f->lol_st)
        st |= SQC_STATUS_LOL;
    if (f->warn_st)
        st |= SQC_STATUS_WARN;
    if (f->sense && state >= SQC_S_BAND_SEARCH)
        st |= SQC_STATUS_SENSE;
    if (!f->sense && state >= SQC_S_BAND_SEARCH)
        st |= SQC_STATUS_QFLIP;
    if (f->amp_low && state >= SQC_S_SENSE)
        st |= SQC_STATUS_AMP_LOW;
    return st ^ f->status_xor;
}

static int fake_err(struct fake *f, uint32_t addr)
{
    int n = f->acc_of[addr & 0x1Fu]++;

    f->n_acc++;
    f->t_ns += T_APB_NS;
    if ((addr == f->err_addr && n >= f->err_after) || (addr > SQC_A_AMP) || (addr & 3u)) {
        f->err_seen = 1;
        return 1;
    }
    return 0;
}

static int fake_read(void *ctx, uint32_t addr, uint32_t *data)
{
    struct fake *f = ctx;

    *data = 0u;
    if (fake_err(f, addr))
        return 1;
    switch (addr) {
    case SQC_A_CTRL: *data = f->ctrl; break;
    case SQC_A_OVR: *data = f->ovr & ~f->ovr_stuck0; break;
    case SQC_A_STATUS: *data = fake_status(f); break;
    case SQC_A_CODES: *data = fake_step(f) >= 0 ? f->codes : 0u; break;
    case SQC_A_TRIMF: *data = f->trimf; break;
    case SQC_A_AMP: *data = f->amp & ~f->amp_stuck0; break;
    default: break;
    }
    return 0;
}

static int fake_write(void *ctx, uint32_t addr, uint32_t data)
{
    struct fake *f = ctx;

    if (f->n_wr < 16) {
        f->wr_addr[f->n_wr] = addr;
        f->wr_data[f->n_wr] = data;
    }
    f->n_wr++;
    if (fake_err(f, addr))
        return 1;
    switch (addr) {
    case SQC_A_CTRL:
        f->ctrl = data & SQC_CTRL_OVR_MASK;
        if (data & SQC_CTRL_RESTART) {
            f->restarted = 1;
            f->t_restart = f->t_ns;
            f->lol_st = f->warn_st = 0; /* the run before leaves nothing behind in the script */
            f->lol_seen_step = -1;
        }
        break;
    case SQC_A_OVR: f->ovr = data & OVR_BITS; break;
    case SQC_A_AMP: f->amp = data & AMP_BITS; break;
    case SQC_A_STATUS:
        if (data & SQC_STATUS_LOL)
            f->lol_st = 0;
        if (data & SQC_STATUS_WARN)
            f->warn_st = 0;
        break;
    default: break;
    }
    return 0;
}

static void fake_wait(void *ctx, uint32_t us)
{
    struct fake *f = ctx;

    f->n_wait++;
    f->t_ns += 1000ul * us;
}

/* ---- checks ----------------------------------------------------------------------------- */
static int n_pass, n_fail;

static void check(const char *test, const char *what, int ok)
{
    if (ok) {
        n_pass++;
    } else {
        n_fail++;
        printf("FAIL %s: %s\n", test, what);
    }
}

static sqc_io_t io_of(struct fake *f)
{
    sqc_io_t io;

    io.read = fake_read;
    io.write = fake_write;
    io.wait_us = fake_wait;
    io.ctx = f;
    return io;
}

static sqc_rc_t run(struct fake *f, const sqc_config_t *cfg, sqc_result_t *out)
{
    sqc_io_t io = io_of(f);
    return sqc_bringup(&io, cfg, out);
}

#define N(a) ((int)(sizeof(a) / sizeof((a)[0])))

/* a start that passes every state: lock at 8.6 us, ready at 12.3 us */
static const struct step s_ok[] = {
    {0, SQC_S_RESET, 0, 0}, {8, SQC_S_BIAS_WAIT, 0, 0}, {1010, SQC_S_AMP_CAL, 0, 0},
    {1070, SQC_S_SENSE, 0, 0},
    {1100, SQC_S_BAND_SEARCH, 0, 0}, {6200, SQC_S_LOOP_ACQ, 0, 0}, {8600, SQC_S_LOCKED, 0, 0},
    {8608, SQC_S_IQ_TRIM, 0, 0}, {12300, SQC_S_READY, 0, 0}};

static void test_ok(void)
{
    const char *t = "ok";
    struct fake f;
    sqc_result_t r;
    sqc_rc_t rc;

    fake_init(&f, s_ok, N(s_ok));
    rc = run(&f, 0, &r);
    check(t, "returns SQC_OK", rc == SQC_OK);
    check(t, "ready, state READY, no failure", r.ready == 1u && r.state == SQC_S_READY && r.fail == 0u);
    check(t, "locked", r.locked == 1u);
    check(t, "band 6, tail 5, count 257, amplitude code 19 from CODES, trim {9, 29} from TRIMF",
          r.band == 6u && r.tail == 5u && r.trim == SQC_TRIM_CODE(9u, 29u) && r.count == 257u
          && r.amp == 19u);
    check(t, "the trim's segments from the full code", SQC_TRIM_COARSE(r.trim) == 9u
          && SQC_TRIM_FINE(r.trim) == 29u);
    check(t, "no amplitude warning", r.amp_low == 0u);
    check(t, "sense 1, qflip 0 from STATUS", r.sense == 1u && r.qflip == 0u);
    check(t, "flip codes and the coarse code from TRIMF", SQC_FIELD(r.trimf, TRIMF, FLIP_Q) == 27u
          && SQC_FIELD(r.trimf, TRIMF, FLIP_QB) == 31u && r.flip_q == 27u && r.flip_qb == 31u
          && r.coarse == 9u);
    check(t, "lock seen at poll 9, ready at poll 12", r.lock_polls == 9u && r.polls == 12u);
    check(t, "waits summed: 12 us", r.waited_us == 12u && f.n_wait == 12);
    check(t, "writes: OVR (pump code 4, trim {8, 32}), AMP (code 16, wait 8), CTRL restart, STATUS clear",
          f.n_wr == 4 && f.wr_addr[0] == SQC_A_OVR
          && f.wr_data[0] == ((4u << SQC_OVR_ICP_SHIFT) | (SQC_TRIM_CODE(8u, 32u) << SQC_OVR_TRIM_SHIFT))
          && f.wr_addr[1] == SQC_A_AMP
          && f.wr_data[1] == ((16u << SQC_AMP_CODE_SHIFT) | (8u << SQC_AMP_WAIT_SHIFT))
          && f.wr_addr[2] == SQC_A_CTRL && f.wr_data[2] == SQC_CTRL_RESTART
          && f.wr_addr[3] == SQC_A_STATUS && f.wr_data[3] == (SQC_STATUS_LOL | SQC_STATUS_WARN));
    check(t, "no bus error", !f.err_seen);
}

static void test_config(void)
{
    const char *t = "config";
    struct fake f;
    sqc_result_t r;
    sqc_config_t c = SQC_CONFIG_DEFAULT;
    sqc_rc_t rc;

    c.ctrl = SQC_CTRL_OVR_BAND_EN | SQC_CTRL_DET_OFF | SQC_CTRL_OVR_AMP_EN;
    c.band = 9u;
    c.icp = 7u;
    c.trim = SQC_TRIM_CODE(3u, 17u);
    c.qflip = 1u;
    c.ctrl |= SQC_CTRL_OVR_QFLIP_EN;
    c.amp = 7u;
    c.amp_wait = 31u;
    fake_init(&f, s_ok, N(s_ok));
    rc = run(&f, &c, &r);
    check(t, "returns SQC_OK", rc == SQC_OK);
    check(t, "OVR holds band 9, trim {3, 17}, qflip 1, pump code 7",
          f.wr_addr[0] == SQC_A_OVR && f.wr_data[0] == ((9u << SQC_OVR_BAND_SHIFT)
          | (((3u << 6) | 17u) << 8) | (1u << 20) | (7u << 24)));
    check(t, "AMP holds amplitude code 7, wait 31",
          f.wr_addr[1] == SQC_A_AMP && f.wr_data[1] == ((7u << SQC_AMP_CODE_SHIFT)
          | (31u << SQC_AMP_WAIT_SHIFT)));
    check(t, "CTRL written with the overrides and restart in one transfer",
          f.wr_addr[2] == SQC_A_CTRL && f.wr_data[2] == (SQC_CTRL_OVR_BAND_EN | SQC_CTRL_DET_OFF
          | SQC_CTRL_OVR_AMP_EN | SQC_CTRL_OVR_QFLIP_EN | SQC_CTRL_RESTART));
    check(t, "overrides held after the sequence", f.ctrl == (SQC_CTRL_OVR_BAND_EN | SQC_CTRL_DET_OFF
          | SQC_CTRL_OVR_AMP_EN | SQC_CTRL_OVR_QFLIP_EN));
}

/* the logic's own failures: the start's script up to t_ns, then FAIL with the code; each ends
 * at the first poll that sees FAIL (poll k comes at k us + 48 ns + k x 24 ns) */
static void test_fail_code(const char *t, unsigned fail, unsigned t_ns, sqc_rc_t want,
                           uint32_t polls_want)
{
    struct fake f;
    sqc_result_t r;
    sqc_rc_t rc;
    struct step s[N(s_ok) + 1];
    int n = 0;

    while (n < N(s_ok) && s_ok[n].t_ns < t_ns) {
        s[n] = s_ok[n];
        n++;
    }
    s[n++] = (struct step){t_ns, SQC_S_FAIL, fail, 0u};
    fake_init(&f, s, n);
    rc = run(&f, 0, &r);
    check(t, "returns the logic's code", rc == want);
    check(t, "state FAIL with that code, not ready", r.state == SQC_S_FAIL && r.fail == fail && !r.ready);
    check(t, "ends at the first poll that sees FAIL", r.polls == polls_want);
    check(t, "end codes read", r.band == 6u && r.trim == SQC_TRIM_CODE(9u, 29u));
}

/* the amplitude step's warning: the start goes on to READY, the flag reported */
static void test_amp_low(void)
{
    const char *t = "amplitude low";
    struct fake f;
    sqc_result_t r;
    sqc_rc_t rc;

    fake_init(&f, s_ok, N(s_ok));
    f.amp_low = 1u;
    f.codes = (f.codes & ~(SQC_CODES_AMP_MASK << SQC_CODES_AMP_SHIFT)) | (31u << SQC_CODES_AMP_SHIFT);
    rc = run(&f, 0, &r);
    check(t, "a warning, not a failure: SQC_OK", rc == SQC_OK && r.ready == 1u);
    check(t, "the warning and code 31 reported", r.amp_low == 1u && r.amp == 31u);
}

static void test_lock_timeout_by_count(void)
{
    const char *t = "lock timeout, by the count of polls";
    struct fake f;
    sqc_result_t r;
    sqc_rc_t rc;
    /* the loop never locks; the logic's own limit (8.2 us from pump on) would come later */
    static const struct step s[] = {{0, SQC_S_RESET, 0, 0}, {8, SQC_S_BIAS_WAIT, 0, 0},
                                    {1100, SQC_S_BAND_SEARCH, 0, 0}, {6200, SQC_S_LOOP_ACQ, 0, 0}};

    fake_init(&f, s, N(s));
    rc = run(&f, 0, &r);
    check(t, "returns SQC_ERR_LOCK_TIMEOUT", rc == SQC_ERR_LOCK_TIMEOUT);
    check(t, "after SQC_LOCK_POLLS polls", r.polls == SQC_LOCK_POLLS && r.lock_polls == 0u);
    check(t, "no sooner than the 10 us budget", f.t_ns - f.t_restart >= 1000ul * SQC_LOCK_BUDGET_US);
    check(t, "state LOOP_ACQ, no failure code", r.state == SQC_S_LOOP_ACQ && r.fail == 0u);
}

static void test_lock_just_in_time(void)
{
    const char *t = "lock at 9.9 us";
    struct fake f;
    sqc_result_t r;
    sqc_rc_t rc;
    struct step s[N(s_ok)];

    memcpy(s, s_ok, sizeof s);
    s[6].t_ns = 9900u; /* LOCKED */
    s[7].t_ns = 9908u;
    s[8].t_ns = 15500u;
    fake_init(&f, s, N(s));
    rc = run(&f, 0, &r);
    check(t, "returns SQC_OK", rc == SQC_OK);
    check(t, "lock seen at poll 10, ready at poll 16", r.lock_polls == 10u && r.polls == 16u);
}

static void test_ready_timeout(void)
{
    const char *t = "ready timeout";
    struct fake f;
    sqc_result_t r;
    sqc_rc_t rc;
    struct step s[N(s_ok) - 1];

    memcpy(s, s_ok, sizeof s); /* no READY: the trim never ends */
    fake_init(&f, s, N(s));
    rc = run(&f, 0, &r);
    check(t, "returns SQC_ERR_READY_TIMEOUT", rc == SQC_ERR_READY_TIMEOUT);
    check(t, "after SQC_READY_POLLS polls, locked at poll 9",
          r.polls == SQC_READY_POLLS && r.lock_polls == 9u);
    check(t, "state IQ_TRIM", r.state == SQC_S_IQ_TRIM && !r.ready);
}

static void test_lock_lost(void)
{
    const char *t = "lock lost after lock";
    struct fake f;
    sqc_result_t r;
    sqc_rc_t rc;
    struct step s[N(s_ok)];

    memcpy(s, s_ok, sizeof s);
    s[8].t_ns = 11000u; /* lost in IQ_TRIM: the band search again, never ready */
    s[8].state = SQC_S_BAND_SEARCH;
    s[8].lol = 1u;
    fake_init(&f, s, N(s));
    rc = run(&f, 0, &r);
    check(t, "returns SQC_ERR_LOCK_TIMEOUT", rc == SQC_ERR_LOCK_TIMEOUT);
    check(t, "the sticky loss-of-lock flag reported", r.lol == 1u && r.state == SQC_S_BAND_SEARCH);

    {   /* lost, then found again: ready by 15.2 us */
        struct step s2[N(s_ok) + 3];
        memcpy(s2, s, sizeof s);
        s2[9] = (struct step){13000u, SQC_S_LOOP_ACQ, 0, 0};
        s2[10] = (struct step){14000u, SQC_S_IQ_TRIM, 0, 0};
        s2[11] = (struct step){15200u, SQC_S_READY, 0, 0};
        fake_init(&f, s2, N(s2));
        rc = run(&f, 0, &r);
        check(t, "found again in the budget: SQC_OK", rc == SQC_OK);
        check(t, "ready with the loss-of-lock flag kept", r.ready == 1u && r.lol == 1u);
    }
}

static void test_bus(void)
{
    const char *t = "bus";
    struct fake f;
    sqc_result_t r;
    sqc_rc_t rc;

    fake_init(&f, s_ok, N(s_ok));
    f.err_addr = SQC_A_STATUS;
    f.err_after = 4; /* the clear is access 0, polls 1-3 read, the 4th answers PSLVERR */
    rc = run(&f, 0, &r);
    check(t, "PSLVERR on a STATUS read: SQC_ERR_BUS", rc == SQC_ERR_BUS && r.polls == 3u);

    fake_init(&f, s_ok, N(s_ok));
    f.err_addr = SQC_A_CTRL;
    rc = run(&f, 0, &r);
    check(t, "PSLVERR on the restart: SQC_ERR_BUS, no poll", rc == SQC_ERR_BUS && r.polls == 0u
          && f.n_wait == 0);

    fake_init(&f, s_ok, N(s_ok));
    f.ovr_stuck0 = 1u << (SQC_OVR_ICP_SHIFT + 2u); /* pump code bit 2 reads 0 */
    rc = run(&f, 0, &r);
    check(t, "OVR read back wrong: SQC_ERR_BUS before the restart", rc == SQC_ERR_BUS && !f.restarted);

    fake_init(&f, s_ok, N(s_ok));
    f.amp_stuck0 = 1u << (SQC_AMP_WAIT_SHIFT + 3u); /* wait bit 3 reads 0 */
    rc = run(&f, 0, &r);
    check(t, "AMP read back wrong: SQC_ERR_BUS before the restart", rc == SQC_ERR_BUS && !f.restarted);

    fake_init(&f, s_ok, N(s_ok));
    f.status_xor = 1u << 14; /* a bit above the map */
    rc = run(&f, 0, &r);
    check(t, "STATUS bit 14 set: SQC_ERR_BUS at the first poll", rc == SQC_ERR_BUS && r.polls == 1u);

    fake_init(&f, s_ok, N(s_ok));
    f.status_xor = SQC_STATUS_READY; /* ready without READY, and READY without ready */
    rc = run(&f, 0, &r);
    check(t, "STATUS the logic cannot hold: SQC_ERR_BUS at the first poll", rc == SQC_ERR_BUS
          && r.polls == 1u);

    fake_init(&f, s_ok, N(s_ok));
    f.status_xor = 0xFu << SQC_STATUS_STATE_SHIFT; /* state 15..7: no state at first */
    rc = run(&f, 0, &r);
    check(t, "a state outside the map: SQC_ERR_BUS", rc == SQC_ERR_BUS);

    fake_init(&f, s_ok, N(s_ok));
    f.err_addr = SQC_A_CODES;
    rc = run(&f, 0, &r);
    check(t, "PSLVERR on the end codes: SQC_ERR_BUS", rc == SQC_ERR_BUS && r.ready == 1u);
}

static void test_args(void)
{
    const char *t = "bad argument";
    struct fake f;
    sqc_result_t r;
    sqc_io_t io;
    sqc_config_t c;
    sqc_rc_t rc;

    fake_init(&f, s_ok, N(s_ok));
    io = io_of(&f);
    check(t, "null out", sqc_bringup(&io, 0, 0) == SQC_ERR_ARG);
    memset(&r, 0xA5, sizeof r);
    check(t, "null io", sqc_bringup(0, 0, &r) == SQC_ERR_ARG);
    check(t, "out zeroed on an argument error", r.status == 0u && r.polls == 0u && r.state == 0u);
    io.wait_us = 0;
    check(t, "null wait", sqc_bringup(&io, 0, &r) == SQC_ERR_ARG);
    io = io_of(&f);
    io.read = 0;
    check(t, "null read", sqc_bringup(&io, 0, &r) == SQC_ERR_ARG);
    io = io_of(&f);
    io.write = 0;
    check(t, "null write", sqc_bringup(&io, 0, &r) == SQC_ERR_ARG);
    io = io_of(&f);
    c = (sqc_config_t)SQC_CONFIG_DEFAULT;
    c.icp = 8u;
    check(t, "pump code 8", sqc_bringup(&io, &c, &r) == SQC_ERR_ARG);
    c = (sqc_config_t)SQC_CONFIG_DEFAULT;
    c.ctrl = SQC_CTRL_RESTART;
    check(t, "restart in the config's CTRL", sqc_bringup(&io, &c, &r) == SQC_ERR_ARG);
    c = (sqc_config_t)SQC_CONFIG_DEFAULT;
    c.trim = 1024u;
    check(t, "trim 1024 (past {15, 63})", sqc_bringup(&io, &c, &r) == SQC_ERR_ARG);
    c = (sqc_config_t)SQC_CONFIG_DEFAULT;
    c.band = 16u;
    check(t, "band 16", sqc_bringup(&io, &c, &r) == SQC_ERR_ARG);
    c = (sqc_config_t)SQC_CONFIG_DEFAULT;
    c.qflip = 2u;
    check(t, "qflip 2", sqc_bringup(&io, &c, &r) == SQC_ERR_ARG);
    c = (sqc_config_t)SQC_CONFIG_DEFAULT;
    c.amp = 32u;
    check(t, "amplitude code 32", sqc_bringup(&io, &c, &r) == SQC_ERR_ARG);
    c = (sqc_config_t)SQC_CONFIG_DEFAULT;
    c.amp_wait = 32u;
    check(t, "amplitude wait 32", sqc_bringup(&io, &c, &r) == SQC_ERR_ARG);
    c = (sqc_config_t)SQC_CONFIG_DEFAULT;
    c.ctrl = 1u << 6;
    check(t, "CTRL bit 6 (no override)", sqc_bringup(&io, &c, &r) == SQC_ERR_ARG);
    check(t, "no register touched by a bad argument", f.n_acc == 0 && f.n_wait == 0);
    rc = sqc_bringup(&io, 0, &r);
    check(t, "the same io with a null config runs", rc == SQC_OK);
}

static void test_names(void)
{
    const char *t = "names";

    check(t, "OK", strcmp(sqc_rc_name(SQC_OK), "OK") == 0);
    check(t, "TRIM_RANGE", strcmp(sqc_rc_name(SQC_ERR_TRIM_RANGE), "TRIM_RANGE") == 0);
    check(t, "ARG", strcmp(sqc_rc_name(SQC_ERR_ARG), "ARG") == 0);
    check(t, "AMP_RANGE", strcmp(sqc_rc_name(SQC_ERR_AMP_RANGE), "AMP_RANGE") == 0);
    check(t, "no code", strcmp(sqc_rc_name(9), "?") == 0 && strcmp(sqc_rc_name(-1), "?") == 0);
    check(t, "the earlier codes keep their values, AMP_RANGE follows them",
          SQC_OK == 0 && SQC_ERR_BAND == 1 && SQC_ERR_LOCK_TIMEOUT == 2 && SQC_ERR_TRIM_RANGE == 3
          && SQC_ERR_SENSE == 4 && SQC_ERR_READY_TIMEOUT == 5 && SQC_ERR_BUS == 6 && SQC_ERR_ARG == 7
          && SQC_ERR_AMP_RANGE == 8);
    check(t, "the logic's codes are the return codes", SQC_ERR_BAND == (int)SQC_F_BAND
          && SQC_ERR_LOCK_TIMEOUT == (int)SQC_F_LOCK_TIMEOUT
          && SQC_ERR_TRIM_RANGE == (int)SQC_F_TRIM_RANGE && SQC_ERR_SENSE == (int)SQC_F_SENSE);
}

int main(void)
{
    test_ok();
    test_config();
    test_fail_code("BAND at 5.0 us", SQC_F_BAND, 5000u, SQC_ERR_BAND, 5u);
    test_fail_code("SENSE at 1.02 us", SQC_F_SENSE, 1020u, SQC_ERR_SENSE, 1u);
    test_fail_code("LOCK_TIMEOUT by the logic at 9.5 us", SQC_F_LOCK_TIMEOUT, 9500u,
                   SQC_ERR_LOCK_TIMEOUT, 10u);
    test_fail_code("TRIM_RANGE at 11.0 us", SQC_F_TRIM_RANGE, 11000u, SQC_ERR_TRIM_RANGE, 11u);
    test_fail_code("AMP_RANGE at 1.06 us", SQC_F_AMP_RANGE, 1060u, SQC_ERR_AMP_RANGE, 1u);
    test_fail_code("AMP_RANGE at 1.5 us", SQC_F_AMP_RANGE, 1500u, SQC_ERR_AMP_RANGE, 2u);
    test_amp_low();
    test_lock_timeout_by_count();
    test_lock_just_in_time();
    test_ready_timeout();
    test_lock_lost();
    test_bus();
    test_args();
    test_names();
    printf("%d passed, %d failed\n", n_pass, n_fail);
    return n_fail != 0;
}
