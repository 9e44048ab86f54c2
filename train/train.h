/* CTLE and VGA training by a phase-margin scan */
#ifndef PIRO_TRAIN_H
#define PIRO_TRAIN_H

#include <stdio.h>

#ifdef __cplusplus
extern "C" {
#endif

#define TRAIN_MAX_CODES 16
#define TRAIN_CENTRE 16
#define TRAIN_REACH 16
#define TRAIN_SCORE_SLACK 2   /* one bisection step, in the half steps of a score */
#define TRAIN_PROBE_STEPS 10  /* probe offset of a width probe: about 20 mV at 2 mV a trim step (U2) */
#define TRAIN_FLOOR_STEPS 18  /* probe offset of the VGA floor's probes: the eye's half height asked for */
#define TRAIN_FLOOR_PROBES 3  /* bisection over the eight VGA codes */

struct train_point {
    int ctle;
    int vga;
    int early;   /* error-free steps before the operating offset, -1 if it fails there */
    int late;    /* error-free steps after it */
};

struct train_result {
    int status;  /* TRAIN_OK, TRAIN_NO_SPAN, TRAIN_NO_REQUEST */
    int ctle;
    int vga;
    int offset;  /* operating data offset, the middle of the winning span */
    int at_top;  /* TRAIN_TOP_CTLE and TRAIN_TOP_VGA */
    int floor;   /* smallest VGA code whose eye is open at the floor's probe offset, 0 before it is found */
    int points;
    struct train_point trace[TRAIN_MAX_CODES];
};

enum { TRAIN_OK = 0, TRAIN_NO_SPAN = 1, TRAIN_NO_REQUEST = 2 };
enum { TRAIN_TOP_CTLE = 1, TRAIN_TOP_VGA = 2 };

/* polls for train_request; poll_limit polls of 1 us each */
int train_wait_request(int poll_limit);

/* scans the codes and writes train_done or train_fail */
int train_lane(struct train_result *result, FILE *trace);

/* half the error-free span in half steps, -1 where the operating offset fails */
int train_score(const struct train_point *point);

/* the margin scan's own steps, for the bench: train_begin takes the loop gains and the operating
   offset from the CDR register */
void train_begin(void);
int train_probe(int step);
int train_margin(int direction);

#ifdef __cplusplus
}
#endif

#endif
