# Comparator bring-up failures

These are the faults we met while bringing up the comparator on its block benches, each with its cause
and the fix now in the leaves. All runs were schematic.

## Latch decided the same way for both signs

The first latch was a PMOS-input StrongARM whose output inverter hung on one side only (OB). With
18 mV between its inputs it still let OA win every time (scratch transient of the whole comparator, ss
models at 27 C). The extra gate load slowed OB, and that was a larger offset than the input. A dummy
inverter now loads OA equally.

## Latch kick swamped the gain-stage output

With the latch gates on the gain-stage output GO and on the replica output GREF, each strobe kicked GO
(a cascode output of a few megohms) by more than the 33 mV that a 37 uV overdrive gives there, and
not GREF. Decisions then followed the kick. Source followers now sit between the gain stage and the
latch, one on each input, so that the kick lands on a low-impedance node and equally on both sides.

## Level shift ran out of headroom at ss -40 C

The followers were first PMOS, shifting up by one threshold. With the trip point of the gain stage
near 0.68 V at ss_1v08_m40 both latch inputs sat at the supply, and the latch decided by its own
offset (comp_step gave 99 for one polarity). The followers are now NMOS, shifting down, and the latch
has PMOS inputs, which suit inputs near 0.2 V.

## Middle clamp of the autozero switch closed with it

The autozero switch is a T: two series halves, with the middle node MZ pulled to VCM while open. Its
gate was first driven in phase with AZ, so during acquisition MZ was held at VCM through the clamp
while the halves tied it to TOP and the preamplifier output. TOP then settled 0.3 mV off the preamplifier
output, and after release the stored level was off by about 0.1 mV referred to TOP (comp_step at
tt_1v20_27 failed one polarity with 60 uV of overdrive). The clamp is now driven from the inverted,
slowed phase AZD, so it closes only after both halves have opened.

## Gain stage input leak and trip point

A 4u/1u input device in the gain stage put its trip point near 0.42 V and drew 0.1 to 0.2 nA of gate
tunnelling current from the AC-coupled input. A 1u/0.13u device cut the current but moved the trip
point to 0.68 V at ss -40 C, which the level shift could not follow. The input device is now
4u/0.13u. Most of the drift seen on the gain-stage input came from TOP, amplified by the preamplifier,
and is covered in the note on the threshold hold.
