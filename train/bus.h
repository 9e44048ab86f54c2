/* Register access and waiting, each of which advances the simulation */
#ifndef PIRO_BUS_H
#define PIRO_BUS_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

void bus_write(uint32_t address, uint32_t value);
uint32_t bus_read(uint32_t address);
void wait_us(double time_us);

#ifdef __cplusplus
}
#endif

#endif
