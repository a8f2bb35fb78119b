# Ideal capacitor on the shared PMOS gate

## Failure
bias_gen held Cvpb, an ideal 2 pF capacitor from the shared PMOS gate VPB to VDD. The
specification allows no ideal element inside the IP where the PDK has a device, and no bench or
test looked for one.

## Fix
- tests/test_bare_elements.tcl reads every netlist in circuit/ and fails on any resistor,
  capacitor, inductor, source, controlled source, switch or line other than the Cw_ wire-load
  estimates and bias_gen's Cref, the IREF pin and route load. It failed on Cvpb.
- VPB now has 2 pF of sky130_fd_pr__cap_mim_m3_1, two 22.5 um squares because the PDK's MIM is at
  most 30 um on a side, with the bottom plate on VDD. The bottom plate's capacitance to the
  substrate then loads a supply and not the bias line.

On 5cddac3 (signoff sim at tt, ss_cold and ff_hot) the start-up and standby figures stayed within
0.01 us and 0.01 uA of the CI run of 6041961. The wake took 1.48, 1.75 and 1.25 us against 1.48,
1.71 and 1.28 us, because the MIM follows the capacitor corners (2.3 pF at ss_cold, 1.8 pF at
ff_hot), where the ideal capacitor stayed at 2 pF.

## Mismatch samples of the DACs
The MIM has a mismatch term of its own. It takes one more random draw ahead of the DACs in the
netlist, so every later device got another draw in each of the 30 samples. On 5cddac3 the
modulation DAC's carry step from code 31 to 32 then reached 1.58 LSB in sample 3, against 0.5 to
1.5 LSB, where the same samples on 6c1b410 gave 0.62 to 1.39 LSB.

The spread itself was too wide in simulation. dac6 wrote each source of more than 16 fingers as a
16-finger instance with m copies. The PDK scales its mismatch by the width of one instance and
the m copies share one draw, so the modulation DAC's largest source had the spread of a quarter of
its area and the next one of half. Each source is now one instance with all its fingers, as it is
drawn. The same draws then gave 0.75 to 1.30 LSB (bias) and 0.77 to 1.35 LSB (modulation) in the
CI run of c596590, and the full-scale currents moved by less than 0.05%.
