/* CTLE, slice level and VGA training by phase-margin and vertical scans */
#ifndef PIRO_TRAIN_H
#define PIRO_TRAIN_H

#include <stdio.h>

#ifdef __cplusplus
extern "C" {
#endif

#define TRAIN_MAX_CODES 16
#define TRAIN_CENTRE 16
#define TRAIN_REACH 16
#define TRAIN_SCORE_SLACK 2     /* one bisection step, in the half steps of a score */
#define TRAIN_FLOOR_PROBES 3    /* bisection over the eight VGA codes */
#define TRAIN_VERTICAL_CODES 3  /* tied CTLE codes given a vertical scan, the best by score */
#define TRAIN_SLICE_HIGHEST 31
#define TRAIN_SLICE_LOWEST (-32)

/* Probe heights are set in mV and converted once with the slice DAC's nominal step, since the
   logic can't measure a voltage and the slice step tracks over the corners by design (X4). */
#define TRAIN_SLICE_STEP_MV 5.6
#define TRAIN_PROBE_MV 20.0  /* half height of a width probe (U2) */
#define TRAIN_FLOOR_MV 45.0  /* half height asked of the eye at the VGA floor, 18 trim steps at tt before the slice DAC */
#define TRAIN_STEPS(mv) ((int)((mv) / TRAIN_SLICE_STEP_MV + 0.5))
#define TRAIN_PROBE_STEPS TRAIN_STEPS(TRAIN_PROBE_MV)
#define TRAIN_FLOOR_STEPS TRAIN_STEPS(TRAIN_FLOOR_MV)

struct train_point {
    int ctle;
    int vga;
    int early;   /* error-free steps before the operating offset, -1 if it fails there */
    int late;    /* error-free steps after it */
};

/* a vertical scan: the last clean slice level each way at one code's operating offset */
struct train_vertical {
    int ctle;
    int vga;
    int offset;
    int top;
    int bottom;
    int limit;   /* the scan ended at the end of the slice range, so its opening is unknown */
};

struct train_result {
    int status;  /* TRAIN_OK, TRAIN_NO_SPAN, TRAIN_NO_REQUEST */
    int ctle;
    int vga;
    int offset;  /* operating data offset, the middle of the winning span */
    int slice;   /* slice level, the centre of the last vertical scan */
    int at_top;  /* TRAIN_TOP_CTLE and TRAIN_TOP_VGA */
    int scan_limit;  /* vertical scans that ended at the end of the slice range */
    int floor;   /* smallest VGA code whose eye is open at the floor's probe offset, 0 before it is found */
    int points;
    struct train_point trace[TRAIN_MAX_CODES];
    int verticals;  /* the tied codes' scans, then the one at the floor's code */
    struct train_vertical vertical[TRAIN_VERTICAL_CODES + 1];
};

enum { TRAIN_OK = 0, TRAIN_NO_SPAN = 1, TRAIN_NO_REQUEST = 2 };
enum { TRAIN_TOP_CTLE = 1, TRAIN_TOP_VGA = 2 };

/* polls for train_request; poll_limit polls of 1 us each */
int train_wait_request(int poll_limit);

/* scans the codes and writes train_done or train_fail */
int train_lane(struct train_result *result, FILE *trace);

/* half the error-free span in half steps, -1 where the operating offset fails */
int train_score(const struct train_point *point);

/* top minus bottom in slice steps, -1 for a scan that reached the end of the range */
int train_opening(const struct train_vertical *scan);

/* the margin scan's own steps, for the bench: train_begin takes the loop gains and the operating
   offset from the CDR register */
void train_begin(void);
int train_probe(int step);
int train_margin(int direction);
int train_slice_probe(int level);
int train_slice_margin(int direction);

#ifdef __cplusplus
}
#endif

#endif
