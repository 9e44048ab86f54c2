/* Register map of piro_logic */
#ifndef PIRO_REGS_H
#define PIRO_REGS_H

#define REG_ID 0x00u
#define REG_CONTROL 0x04u
#define REG_STATUS 0x08u
#define REG_FLAGS_CLEAR 0x0Cu
#define REG_CODES 0x10u
#define REG_CDR 0x14u
#define REG_PHASE 0x18u
#define REG_CHECK_CTRL 0x1Cu
#define REG_ERRORS 0x20u
#define REG_BITS 0x24u
#define REG_TIMEOUT_SCALE 0x28u
#define REG_TIMEOUT_A 0x2Cu
#define REG_TIMEOUT_B 0x30u
#define REG_CAL_CTRL 0x34u
#define REG_PROBE_OFFSET 0x38u
#define REG_SLICE 0x3Cu
#define REG_TRIM(slicer) (0x40u + 4u * (uint32_t)(slicer))
#define REG_RETRAINS 0x60u
#define REG_TIMERS 0x64u

#define ID_VALUE 0x5049524Fu

/* CONTROL */
#define CONTROL_TRAIN_DONE (1u << 0)
#define CONTROL_TRAIN_FAIL (1u << 1)
#define CONTROL_RETRAIN (1u << 2)
#define CONTROL_FORCE_TRACK (1u << 3)
#define CONTROL_PRBS31 (1u << 4)
#define CONTROL_SOFT_RESET (1u << 5)

/* STATUS */
#define STATUS_STATE(value) ((value) & 0xFu)
#define STATUS_LOCK (1u << 4)
#define STATUS_TRAINED (1u << 5)
#define STATUS_TRAIN_REQUEST (1u << 6)
#define STATUS_FLAGS(value) (((value) >> 7) & 0x1Fu)
#define STATUS_CAL_BUSY (1u << 12)
#define STATUS_SYNCED (1u << 13)
#define STATUS_FAST (1u << 14)

/* sequencer states */
#define STATE_RESET 0u
#define STATE_BIAS 1u
#define STATE_DCOC_SETTLE 2u
#define STATE_OFFSET_CAL 3u
#define STATE_CDR_ACQUIRE 4u
#define STATE_CHECK_SYNC 5u
#define STATE_TRAIN 6u
#define STATE_DCOC_TRACK 7u
#define STATE_TRACK 8u
#define STATE_FAILED 9u

/* err_flags */
#define FLAG_OFFSET_RANGE (1u << 0)
#define FLAG_LOCK_TIMEOUT (1u << 1)
#define FLAG_SYNC_FAILED (1u << 2)
#define FLAG_TRAIN_FAILED (1u << 3)
#define FLAG_DCOC_LIMIT (1u << 4)

/* CODES */
#define CODES_VALUE(ctle, vga) (((uint32_t)(ctle) & 0xFu) | (((uint32_t)(vga) & 0x7u) << 4))
#define CODES_CTLE(value) ((value) & 0xFu)
#define CODES_VGA(value) (((value) >> 4) & 0x7u)

/* CDR */
#define CDR_KP_LOG2(value) ((uint32_t)(value) & 0x7u)
#define CDR_KI_LOG2(value) (((uint32_t)(value) & 0xFu) << 3)
#define CDR_OFFSET(value) (((uint32_t)(value) & 0x7Fu) << 7)
#define CDR_PROBE (1u << 14)
#define CDR_FREEZE (1u << 15)
#define CDR_OFFSET_OF(value) (((value) >> 7) & 0x7Fu)

/* PHASE */
#define PHASE_EDGE(value) ((value) & 0x7Fu)
#define PHASE_DATA(value) (((value) >> 7) & 0x7Fu)

/* PROBE_OFFSET */
#define PROBE_STEPS(value) ((uint32_t)(value) & 0x1Fu)
#define PROBE_STEPS_OF(value) ((value) & 0x1Fu)

/* SLICE, a level in two's complement from -32 to 31 */
#define SLICE_VALUE(level) ((uint32_t)(level) & 0x3Fu)
#define SLICE_OF(value) ((int)((value) & 0x3Fu) - (int)(((value) & 0x20u) << 1))

/* CHECK_CTRL */
#define CHECK_CLEAR (1u << 0)
#define CHECK_RUN (1u << 1)

#endif
