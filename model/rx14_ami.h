/* ---------------------------------------------------------------------------
 * rx14_ami.h  C entries of the RX14 receiver model library
 * ------------------------------------------------------------------------- */

#ifndef RX14_AMI_H
#define RX14_AMI_H

#ifdef __cplusplus
extern "C" {
#endif

/* ---------------------------------------------------------------------------
 * IBIS-AMI
 * ------------------------------------------------------------------------- */

long AMI_Init(double *impulse_matrix, long row_size, long aggressors,
              double sample_interval, double bit_time, char *AMI_parameters_in,
              char **AMI_parameters_out, void **AMI_memory_handle, char **msg);
long AMI_GetWave(double *wave, long wave_size, double *clock_times,
                 char **AMI_parameters_out, void *AMI_memory_handle);
long AMI_Close(void *AMI_memory_handle);

/* ---------------------------------------------------------------------------
 * Whole-waveform entries (ctypes)
 * ------------------------------------------------------------------------- */
/* Each returns 0 on success, else 1 with the reason in message. */

int rx14_run(const char *param_path, const double *wave, long size, double dt,
             int boost, int tap, int thr, int trim_even, int trim_odd, int trim_error,
             double phase_s, int linear,
             double *sum_even, double *sum_odd, double *slicer_in,
             double *instants, int *decisions, int *errors, long max_instants,
             long *instant_count, char *message, long message_size);

int rx14_linear(const char *param_path, const double *wave, long size, double dt,
                int boost, double *out, char *message, long message_size);

int rx14_value(const char *param_path, const char *key, int index, double *value,
               char *message, long message_size);

int rx14_chain_gain(const char *param_path, int boost, double frequency, double *gain,
                    char *message, long message_size);

/* ---------------------------------------------------------------------------
 * Word entry (Verilator DPI-C)
 * ------------------------------------------------------------------------- */

void *rx14_word_open(const char *param_path, const char *pulse_path, long long seed);
int rx14_word_codes(void *handle, int boost, int tap, int thr, int trim_even, int trim_odd,
                    int trim_error, int cal, double phase_s);
int rx14_word_analog(void *handle, double offset_even, double offset_odd,
                     double offset_error, double noise_rms);
int rx14_word_next(void *handle, int *data, int *err);
void rx14_word_close(void *handle);
const char *rx14_last_error(void);

#ifdef __cplusplus
}
#endif

#endif
