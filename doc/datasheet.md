# orgel-split datasheet

orgel-split is a 10-bit, 200 kS/s successive-approximation ADC with a single-ended input for the
sensor hub of a wearable ECG and PPG patch. The hub keeps it powered down between short bursts of
conversions. It converts from a 500 ohm source without a buffer, gives a right first code 1.77
conversion periods after EN rises, and draws about a nanoampere in power-down. Its
capacitor DAC is split-MSB with charge recycling (Ginsburg and Chandrakasan, ISCAS 2005): the MSB
capacitor is a copy of the rest of the array, so no down decision draws charge from the reference.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.71 to 1.89 V; also the always-on enable buffers and the VCM generator |
| VSS | supply | ground |
| VREF | input | reference, 1.5 V from the hub; sets full scale, draws only the DAC's charge |
| VIN | analog input | 0 to VREF, from a source of at most 500 ohm |
| CLK | input | 2.6 MHz clock, 13 cycles a conversion |
| EN | input | high to convert; low powers the converter down from any state |
| D9..D0 | output | the code, D9 the MSB; 0 in power-down |
| DRDY | output | high for one clock period when a new code is on D9..D0; 0 in power-down |

D9..D0 and DRDY are driven by the kit's buf_2 from the gated rail VDDS, and were loaded with
50 fF each in every bench.

## Timing

A conversion takes 13 cycles of CLK (5.0 us at 2.6 MHz, 200 kS/s). Cycles are counted from a
rising edge of CLK.

| event | when |
|---|---|
| sampling starts (plates track VIN) | falling edge of cycle 12 of the previous conversion |
| sampling instant (TOP and VH held) | falling edge of cycle 1 |
| decisions, MSB first | falling edges of cycles 2 to 11 |
| D9..D0 change, DRDY rises | rising edge of cycle 12 |
| DRDY falls | rising edge of the next cycle 0 |

Read D9..D0 on the falling edge of DRDY, or at any time until the next DRDY. The input must be
settled at the sampling instant; it may move during the decisions. After EN rises, the power
switch raises the gated rail and RGOOD within a few nanoseconds, the logic leaves reset on the
second rising edge of CLK, and the first conversion samples for 8 more cycles (WAKE_CYCLES), long
enough for the VCM generator to settle. The first code then comes at most 1 + 2 + 8 + 13 = 24
cycles after EN, 1.77 conversion periods in every bench, and is as right as every later one. EN
may fall at any time: the converter clamps TOP and the hold node before it parks the plates, so
power-down from the middle of a conversion leaves every node inside the rails.

## Operating conditions

| condition | min | typ | max |
|---|---|---|---|
| VDD | 1.71 V | 1.8 V | 1.89 V |
| temperature | -20 C | 27 C | 85 C |
| VREF | | 1.5 V | |
| CLK | | 2.6 MHz | |
| VIN | 0 | | VREF |
| source resistance | | | 500 ohm |

The corners judged are tt (27 C, 1.8 V), ss_cold (-20 C, 1.71 V), ss_hot (85 C, 1.71 V, resistors
and capacitors high) and ff_hot (85 C, 1.89 V, resistors and capacitors low).
