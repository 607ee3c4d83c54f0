* NODE SHUNTS
* 10 aF from every node to ground. With the extracted regulator, settle12 at ff_hot
* (mismatch sample 4) and start12 at ff_cold stopped with "timestep too small" on the
* regulator's node s0; with the shunt both finish. The shunt adds 10 aF to the crystal's
* inner nodes, so the clock benches, which read frequency, go without it.
.options cshunt=1e-17
