/* A bring-up header with #defines and one code left out, for the parser tests. */
#define SQC_OK               0   /* ready */
#define SQC_ERR_BAND        (-1) /* no band */
#define SQC_ERR_LOCK_TIMEOUT (-2)
#define SQC_ERR_SENSE        (-4)
