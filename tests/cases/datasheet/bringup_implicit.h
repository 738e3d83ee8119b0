/* A bring-up header whose enum gives values by position and holds a code of the host's own,
 * for the datasheet generator's parser tests. SQC_OK in a comment: no entry. */
enum sqc_state { SQC_S_RESET = 0, SQC_S_READY = 7 };
typedef enum {
    SQC_OK,                 /* ready */
    SQC_ERR_BAND = 0x1,     /* no band */
    SQC_ERR_LOCK_TIMEOUT,
    SQC_ERR_TRIM_RANGE,     // out of reach
    SQC_ERR_SENSE,
    SQC_ERR_BUS = 9         /* a register access failed */
} sqc_rc_t;
