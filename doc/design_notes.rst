Design notes
============

Each note records a design failure met while the first cut was simulated, its
cause and its fix. Figures are from the schematic at tt unless a corner is named.

Common-mode loop gain of 2.8 dB
-------------------------------

The first common-mode loop drove pgate through a five-transistor OTA whose
output also carried a PMOS diode, so that the OTA could only steer 6 uA of the
diode's 31 uA. That limit was meant to keep the loads from starving one side of
the pair. The cmfb bench read 2.8 dB of dc loop gain, the drains sat 88 mV above
vcmref and moved 95 mV across 1.08 to 1.32 V. The cause is the diode: it makes
pgate a low-impedance node, so the OTA gain is the ratio of two
transconductances and never more than about one.

The loads were split instead. Six fingers of each load are biased from a fixed
replica of the split source, and the OTA drives the remaining two fingers over
its full range. The dc loop gain is now 34.5 dB and the drains follow vcmref
within 3 mV at every corner but ss_cold, where they sit 18 mV low.

Low-frequency loop gain at dc
-----------------------------

With split sources of 30 um at l = 1 um and 4 kohm sense resistors, the loop
gain at dc read -9.98 dB at tt and -7.6 dB at ss_hot, against the -10 dB limit.
The split sources sit at 0.25 V of drain voltage, close to their knee, where
the kit's lv device gives only about 10 kohm of output resistance at 250 uA.
The pair's differential gain at dc is the sense and load resistance over that
output resistance.

The split sources are now 144 um wide at l = 2 um, which lowers their
saturation voltage, and the sense resistors are 3 kohm. The dc loop gain is
-12.1 dB at tt and -11.3 dB at ff_cold. The 1 dB lost at the zero-phase
frequency was bought back by running the pair at 300 uA.

Output power of -21.4 dBm
-------------------------

The first buffer had 20 um input devices, which need about 0.6 V of gate
voltage at 300 uA. With the drains at 0.77 V that left the 72 um tail at 0.16 V
of drain voltage, in triode, so it carried 240 uA and the steady bench read
-21.4 dBm. The input devices and cascodes are now 40 um wide and the tail is
144 um at l = 1 um, which carries about 480 uA at the balanced point and more
while switching. The steady bench now reads -16.4 dBm.
