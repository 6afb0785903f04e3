# Clock counted twice through the input bridge

The whole-IP harness first converted the clock, RST_N and DEC with an adc_bridge whose in_low was 0.3 VDD
and in_high 0.7 VDD. Between the two the bridge outputs unknown, and Icarus under d_cosim takes both 0 to X
and X to 1 as a rising edge, so every real clock edge could clock the sequencer twice. A timing run of
that harness (segment array and sequencer, the other blocks replaced by plain stand-ins, tt) loaded
PCM_VALID on clock 122 instead of 176, never raised AZ or GSR in the first frame, and drove one group to
VCM and VRP at once.

We give the bridge one threshold, in_low = in_high = VDD/2. The same stand-in run then kept the RTL's
timing (AZ opening on clock 45 of the old release order, PCM_VALID on clock 176, 193 clocks a frame) and
coded 0.2113 V to segment 7. The whole-IP decks now measure the clock on which PCM_VALID first rises
(valid_clock), and their post script fails the run when it is not 176.
