"""The converter's scales and timing, shared by the model, the measurements and the benches."""

# board reference, V
VREFP, VREFN, VCM = 0.8, 0.4, 0.6
VR = 0.4                     # VREFP - VREFN: full scale is +-VR differential

# code D stands for the differential input -VR + D * 2 VR / CODES
CODES = 1023
LSB_V = 2 * VR / CODES

GAIN = 8.0                   # residue gain A
DELTA = 12                   # flash step at the input, LSB
VTH_OUT = 0.075              # flash step at the OTA output, V
TICKS = 16                   # CLK periods a conversion
