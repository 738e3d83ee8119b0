/* A bring-up header in enum form, for the datasheet generator's parser tests. */
typedef enum {
    SQC_OK = 0,                /* ready */
    SQC_ERR_BAND = 1,          /* no band */
    SQC_ERR_LOCK_TIMEOUT = 2,  // no lock in time
    SQC_ERR_TRIM_RANGE = 3,
    SQC_ERR_SENSE = 4          /* sense reads disagree */
} sqc_status_t;
