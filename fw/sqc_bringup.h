/* ==========================================================================
 * sqc_bringup.h: bring-up of sanquadclock through the logic's APB registers
 * ==========================================================================
 * sqc_bringup() configures the logic (rtl/sqc_logic.sv), restarts its start-up sequence and
 * polls STATUS until READY or a failure, within the plan's budget (architecture: Modes):
 * lock within 10 us of the restart and ready within 16 us, against the specification's 20 us
 * (lock time: cold start to lock, band search included). The host supplies register access
 * and a wait through callbacks; the code makes no other call. C99, no allocation. */
#ifndef SQC_BRINGUP_H
#define SQC_BRINGUP_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* ---- register map (rtl/sqc_regs.sv; byte addresses, 32-bit registers) ---------------- */
#define SQC_A_CTRL   0x00u /* rw: overrides, detector off, restart */
#define SQC_A_OVR    0x04u /* rw: override values, pump current code */
#define SQC_A_STATUS 0x08u /* ro, sticky flags write 1 to clear */
#define SQC_A_CODES  0x0Cu /* ro: codes in force, last band-search count */
#define SQC_A_TRIMF  0x10u /* ro: the trim code in force, the coarse code and flip codes of its search */
#define SQC_A_AMP    0x14u /* rw: amplitude override code, the amplitude step's settling wait */

/* CTRL */
#define SQC_CTRL_OVR_BAND_EN  (1u << 0) /* band from OVR.ovr_band, no search */
#define SQC_CTRL_OVR_TAIL_EN  (1u << 1) /* tail code from OVR.ovr_tail, tail map bypassed */
#define SQC_CTRL_OVR_TRIM_EN  (1u << 2) /* trim from OVR.ovr_trim, no trim search */
#define SQC_CTRL_OVR_QFLIP_EN (1u << 3) /* qflip from OVR.ovr_qflip */
#define SQC_CTRL_DET_OFF      (1u << 4) /* I/Q detector powered down, no trim search */
#define SQC_CTRL_OVR_AMP_EN   (1u << 5) /* core-current DAC code from AMP.code, no amplitude step */
#define SQC_CTRL_RESTART      (1u << 8) /* write 1: the sequence from RESET; reads 0 */
#define SQC_CTRL_OVR_MASK     0x3Fu     /* the bits above that hold (not restart) */

/* The trim code is 10 bits, {coarse c[3:0], fine f[5:0]} (the segmented trim: c units on core
 * I's main tank and 15 - c on Q's, f on I's tapped bank and 63 - f on Q's); its reset and
 * untrimmed value is {8, 32}. */
#define SQC_TRIM_CODE(c, f)    ((((uint32_t)(c) & 0xFu) << 6) | ((uint32_t)(f) & 0x3Fu))
#define SQC_TRIM_COARSE(code)  (((code) >> 6) & 0xFu)
#define SQC_TRIM_FINE(code)    ((code) & 0x3Fu)

/* OVR: fields as SHIFT and MASK (mask after the shift) */
#define SQC_OVR_BAND_SHIFT  0u
#define SQC_OVR_BAND_MASK   0xFu
#define SQC_OVR_TAIL_SHIFT  4u
#define SQC_OVR_TAIL_MASK   0xFu
#define SQC_OVR_TRIM_SHIFT  8u      /* the full trim code: fine [13:8], coarse [17:14] */
#define SQC_OVR_TRIM_MASK   0x3FFu
#define SQC_OVR_QFLIP_SHIFT 20u
#define SQC_OVR_QFLIP_MASK  0x1u
#define SQC_OVR_ICP_SHIFT   24u
#define SQC_OVR_ICP_MASK    0x7u
#define SQC_OVR_TRIM_RESET  0x220u  /* reset value of ovr_trim: {8, 32}, the mid code */
#define SQC_OVR_ICP_RESET   4u      /* reset value of icp: the middle of the pump's 3-bit code */

/* AMP */
#define SQC_AMP_CODE_SHIFT  0u  /* amplitude override code (core-current DAC, 0..31) */
#define SQC_AMP_CODE_MASK   0x1Fu
#define SQC_AMP_WAIT_SHIFT  8u  /* the amplitude step's settling wait a code, reference cycles */
#define SQC_AMP_WAIT_MASK   0x1Fu
#define SQC_AMP_CODE_RESET  16u /* reset value of the override code: the mid code */
#define SQC_AMP_WAIT_RESET  8u  /* reset value of the wait: 8 cycles, 64 ns */

/* STATUS */
#define SQC_STATUS_READY   (1u << 0)
#define SQC_STATUS_LOL     (1u << 1) /* loss of lock seen, sticky (write 1 clears) */
#define SQC_STATUS_WARN    (1u << 2) /* vc near a window end while locked, sticky (write 1 clears) */
#define SQC_STATUS_LOCKED  (1u << 3)
#define SQC_STATUS_STATE_SHIFT 4u    /* sequencer state, enum below */
#define SQC_STATUS_STATE_MASK  0xFu
#define SQC_STATUS_FAIL_SHIFT  8u    /* failure code, enum below */
#define SQC_STATUS_FAIL_MASK   0x7u
#define SQC_STATUS_SENSE   (1u << 11) /* rotation sense, first read of the last pair: 1 when Q lags I */
#define SQC_STATUS_QFLIP   (1u << 12) /* qflip as driven */
#define SQC_STATUS_AMP_LOW (1u << 13) /* code 31 read below the swing target: a warning (cleared by a restart) */

/* CODES */
#define SQC_CODES_BAND_SHIFT  0u
#define SQC_CODES_BAND_MASK   0xFu
#define SQC_CODES_TBAND_SHIFT 4u     /* tail code */
#define SQC_CODES_TBAND_MASK  0xFu
/* (bits 15:8, the 6-bit trim code before the segmented trim, read 0: the 10-bit code is TRIMF's) */
#define SQC_CODES_COUNT_SHIFT 16u    /* last band-search count (256 at 4.0 GHz) */
#define SQC_CODES_COUNT_MASK  0x3FFu
#define SQC_CODES_AMP_SHIFT   26u    /* core-current DAC code, as driven */
#define SQC_CODES_AMP_MASK    0x1Fu

/* TRIMF */
#define SQC_TRIMF_FLIP_Q_SHIFT  0u   /* flip code, chop phase Q */
#define SQC_TRIMF_FLIP_Q_MASK   0x3Fu
#define SQC_TRIMF_FLIP_QB_SHIFT 8u   /* flip code, chop phase Qb */
#define SQC_TRIMF_FLIP_QB_MASK  0x3Fu
#define SQC_TRIMF_COARSE_SHIFT  16u  /* the coarse code the search chose (reset 8) */
#define SQC_TRIMF_COARSE_MASK   0xFu
#define SQC_TRIMF_TRIM_SHIFT    20u  /* the full trim code as driven: fine [25:20], coarse [29:26] */
#define SQC_TRIMF_TRIM_MASK     0x3FFu

#define SQC_FIELD(word, reg, name) (((word) >> SQC_##reg##_##name##_SHIFT) & SQC_##reg##_##name##_MASK)

/* sequencer states (rtl/sqc_seq.sv, STATUS.state) */
enum sqc_state {
    SQC_S_RESET = 0,
    SQC_S_BIAS_WAIT = 1,
    SQC_S_SENSE = 2,
    SQC_S_BAND_SEARCH = 3,
    SQC_S_LOOP_ACQ = 4,
    SQC_S_LOCKED = 5,
    SQC_S_IQ_TRIM = 6,
    SQC_S_READY = 7,
    SQC_S_FAIL = 8,
    SQC_S_AMP_CAL = 9 /* between BIAS_WAIT and SENSE: the core-current DAC's code */
};

/* failure codes of the logic (rtl/sqc_seq.sv, STATUS.fail) */
enum sqc_fail {
    SQC_F_NONE = 0,
    SQC_F_BAND = 1,
    SQC_F_LOCK_TIMEOUT = 2,
    SQC_F_TRIM_RANGE = 3,
    SQC_F_SENSE = 4,
    SQC_F_AMP_RANGE = 5
};

/* ---- budget: limits by count of polls --------------------------------------------------- */
#define SQC_POLL_US         1u  /* wait before each poll of STATUS */
#define SQC_LOCK_BUDGET_US  10u /* restart to lock (plan: Modes) */
#define SQC_READY_BUDGET_US 16u /* restart to ready (plan: Modes) */
/* Each poll waits SQC_POLL_US and then reads, so poll k comes at least k us after the
 * restart: a limit is declared only once its budget has passed. */
#define SQC_LOCK_POLLS  (SQC_LOCK_BUDGET_US / SQC_POLL_US)
#define SQC_READY_POLLS (SQC_READY_BUDGET_US / SQC_POLL_US)

/* ---- return codes ------------------------------------------------------------------------ */
/* 1-4 are the logic's own failure codes (STATUS.fail, same values); 5-7 are the host's; 8 is
 * the logic's AMP_RANGE (STATUS.fail 5), added after the host's so that no value moved. */
typedef enum {
    SQC_OK = 0,                /* READY: locked, trimmed, sense read again after trim */
    SQC_ERR_BAND = 1,          /* no band brings 4.0 GHz into the fine range, or the tap is dead */
    SQC_ERR_LOCK_TIMEOUT = 2,  /* no lock within 10 us of the restart (or the logic's own limit) */
    SQC_ERR_TRIM_RANGE = 3,    /* a chop phase's fine code reached an end without a decision flip */
    SQC_ERR_SENSE = 4,         /* the two reads of the rotation sense disagreed */
    SQC_ERR_READY_TIMEOUT = 5, /* locked, but not ready within 16 us of the restart */
    SQC_ERR_BUS = 6,           /* a register access failed, or read back what the logic cannot hold */
    SQC_ERR_ARG = 7,           /* a null pointer or a configuration value out of its field */
    SQC_ERR_AMP_RANGE = 8      /* even the core-current DAC's code 0 gives a swing above the target */
} sqc_rc_t;

/* ---- host interface ---------------------------------------------------------------------- */
/* read and write return 0 for a completed transfer and non-zero for an error (APB PSLVERR or
 * the host's own); wait_us returns after at least us microseconds. ctx is passed to each. */
typedef struct {
    int (*read)(void *ctx, uint32_t addr, uint32_t *data);
    int (*write)(void *ctx, uint32_t addr, uint32_t data);
    void (*wait_us)(void *ctx, uint32_t us);
    void *ctx;
} sqc_io_t;

/* What the sequence runs with. A null config means full calibration: no overrides, the
 * detector on, pump current code 4, the amplitude step's wait 8 cycles. */
typedef struct {
    uint32_t ctrl;      /* CTRL override and detector-off bits (SQC_CTRL_OVR_MASK only) */
    uint32_t band;      /* ovr_band, 0..15, used with SQC_CTRL_OVR_BAND_EN */
    uint32_t tail;      /* ovr_tail, 0..15, used with SQC_CTRL_OVR_TAIL_EN */
    uint32_t trim;      /* ovr_trim, the full code SQC_TRIM_CODE(c, f), 0..1023, used with
                         * SQC_CTRL_OVR_TRIM_EN */
    uint32_t qflip;     /* ovr_qflip, 0..1, used with SQC_CTRL_OVR_QFLIP_EN */
    uint32_t icp;       /* pump current code, 0..7 */
    uint32_t amp;       /* amplitude override code, 0..31, used with SQC_CTRL_OVR_AMP_EN */
    uint32_t amp_wait;  /* the amplitude step's settling wait a code, 0..31 reference cycles */
} sqc_config_t;

#define SQC_CONFIG_DEFAULT { 0u, 0u, 0u, SQC_OVR_TRIM_RESET, 0u, SQC_OVR_ICP_RESET, \
                             SQC_AMP_CODE_RESET, SQC_AMP_WAIT_RESET }

/* The state the bring-up ended with (read after the last poll; zero where it never got a read). */
typedef struct {
    uint32_t status;       /* STATUS as last read */
    uint32_t codes;        /* CODES as last read */
    uint32_t trimf;        /* TRIMF as last read */
    uint32_t state;        /* enum sqc_state */
    uint32_t fail;         /* enum sqc_fail */
    uint32_t ready;
    uint32_t locked;
    uint32_t lol;          /* sticky loss of lock since the restart */
    uint32_t warn;         /* sticky vc-near-an-end warning since the restart */
    uint32_t band;
    uint32_t tail;
    uint32_t trim;         /* the full trim code {coarse, fine} (TRIMF) */
    uint32_t sense;        /* 1: Q lagged I at the tanks (qflip = not sense) */
    uint32_t qflip;
    uint32_t count;        /* last band-search count */
    uint32_t polls;        /* STATUS polls taken */
    uint32_t lock_polls;   /* polls up to the first that saw lock (0: never) */
    uint32_t waited_us;    /* waits summed, restart to the last poll */
    uint32_t amp;          /* core-current DAC code (CODES) */
    uint32_t amp_low;      /* code 31 read below the swing target (a warning) */
    uint32_t coarse;       /* the coarse code the trim search chose (TRIMF) */
    uint32_t flip_q;       /* the fine flip code in chop phase Q (TRIMF) */
    uint32_t flip_qb;      /* the fine flip code in chop phase Qb (TRIMF) */
} sqc_result_t;

/* Configure, restart the sequence and poll until READY or a failure. out is always written
 * (zeroed first) when it is not null. The logic is left as it ended: on a timeout the
 * sequencer keeps running, and a new call restarts it. */
sqc_rc_t sqc_bringup(const sqc_io_t *io, const sqc_config_t *cfg, sqc_result_t *out);

/* A return code's name ("OK", "BAND", ...); "?" for a value that is no code. */
const char *sqc_rc_name(int rc);

#ifdef __cplusplus
}
#endif

#endif /* SQC_BRINGUP_H */
