# Design failures

Each entry gives what failed, the cause, and the fix. Figures are from the
schematic netlists through `signoff sim` unless an entry says otherwise.

## Photodiode bench model pinned PD to VSS
The bench junction was written as `area=1e12 perim=4e6`, copied from the kit's
xschem diode symbol. Under the kit's `scale=1e-6` that is read in square
micrometres, a junction of a square metre with 2 mA of reverse current.
The kit's n+/p-well diode model then stopped every transient near -0.1 V with
"timestep too small" once a bright photodiode reached its clip.
Fix: the bench photodiode clips on a plain junction model of its own
(`benches/photodiode.sp`); it is part of the bench, not of the IP.

## Default gmin read as pixel leakage
With ngspice's default gmin of 1 pS a DC run of the pixel showed 1.3 pA of false
current into PD+FD at tt, about the dimmest pixel's 1.56 pA.
Fix: `gmin=1e-15` for every run (`[spice] options` in `signoff/column.toml`);
the leakage bench sets 1e-16 itself.

## Readout offset of 273 mV on a 5 fF floating diffusion
The first pixel had no capacitance on FD but its own devices, about 5 fF once
the shutter is open. In the inl bench at tt the shutter's turn-off lifted FD by
178 mV, the follower's channel charge pulled it down by 490 mV when the pixel
was selected, and the FD reset switch left FD 0.48 V above VDDA. An unexposed
pixel read 273 mV and the mantissa curve compressed.
Fix: a 2.2 x 2.2 um MIM capacitor on FD (about 10 fF, PD+FD now about 24 fF),
and a follower with less channel charge.

## Short follower compressed the top of the range
A 4/0.25 follower (same area, less channel charge) gave 4.9 mV of deviation in
the first 100 mV below reset at tt: drain-induced barrier lowering changes its
threshold with its source voltage.
Fix: longer follower, 2/0.5 and then 1.4/0.7.

## Short shutter and FD reset devices leaked at ff_hot
With M3 and M4 at L = 0.5 um (less channel charge), the pixel_leak bench at
ff_hot gave 0.82 pA into PD+FD and 3.9 mV of FD drift over 32 us.
Fix: M3 back to L = 1 um and M4 to L = 2 um; the FD capacitor keeps their
charge small. ff_hot: 0.033 pA and 0.04 mV.

## Select acting as a second follower at ss_cold
At ss_cold the pixel's DC gain 60 mV below reset was 0.787 against 0.872 lower
down, and the inl bench showed 5 mV of deviation near reset (0.99 % INL). FD
sits above VDDA after release and after the shutter closes, and the select
device, W/L 53, is then no longer deep in triode.
Fix: select W/L 107 and follower W/L 2, which lower the bus top against
SEL - Vgs6. ss_cold: gain 0.849 at the top, INL 0.23 %.

## Swing bench missed the top of the range
The first swing bench selected the pixel 0.8 us after its release, so the top
120 mV of FD was never recorded. Fix: select and wake the sink before release.

## Co-simulation port of 40 bits hung ngspice
ngspice's Icarus bridge keeps each port in one 32-bit word; a 40-bit output
port hung ngspice-45. Fix: the wrapper splits the outputs into a 32-bit and an
8-bit port, in the same order.

## Clock edges counted twice through the bridge
The adc_bridge reports "unknown" between its thresholds, which the wrapper first
passed on as a change, so each slow clock edge made two rising edges.
Fix: the wrapper holds each input's last 0 or 1 while the bridge reports unknown.
