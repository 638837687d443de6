# cml2cmos design failures

## Inverter trip point away from the mirror level

The first cut drove a skewed inverter (pfet_01v8 W=4, nfet_01v8 W=0.42 L=0.5) straight from the mirror output. At balance that node sits one lvt V_SG below vdd, but the inverter trip point moved differently over the corners, about 8 mV input-referred each way. With 50 mV peak-to-peak at the input the duty cycle read 38.5% at ss_hot and 59.9% at ff_cold in `benches/blocks/cml_cmos.sp`.

We replaced the first inverter with a pfet_01v8_lvt common-source stage (M6) that copies the mirror diode, loaded by an nbg sink (M7) that carries the current M6 draws at the mirror level. The trip point is then the mirror level at every corner. The duty cycle now reads 49.0 to 52.7% at 50 mV and 50.7 to 52.4% at 200 mV. The pair inputs were swapped to keep dout high when inp is above inn.
