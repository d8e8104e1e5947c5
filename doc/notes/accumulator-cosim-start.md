# Accumulator under d_cosim starts at the wrong code

The first d_cosim demo started every run at DAC code 255 although the wrapper was preset to code 100. The operating point and the first few picoseconds of the transient were solved with that code, and the code only reached its preset after the reset pulse inside the wrapper. The cause is that d_cosim drives every output to 0 at its initial step, before Icarus has run its first time slot, and with inverted bits at the bridge a 0 becomes code 255 at the DAC. In a loop run started in lock this would have computed the tail node and the DAC bias at full scale and then injected a current step at time zero. The wrapper in eldring/cosim.py now sends each bit as its change from the preset code (code XOR preset), which is 0 at the start, and each dac_bridge is given normal or swapped output levels from the preset bit so that the analog node still carries NOT code[k]. The demo bench (benches/cells/cosim.py) checks that the code equals the preset at every time point before the first falling edge of ref_clk.
