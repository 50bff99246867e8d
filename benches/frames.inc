.control
* ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices. Keep 1 from 30 ns into each
* frame, before ARM rises, until 5 ns after ARM falls, where it sets the held voltage, and 7
* elsewhere, which takes 2.7 times fewer steps on a running carrier. With 7 throughout, the 0.5 ns
* frame of transfer held 0.4 mV less. The 100 ps step limit keeps the comparator's decisions in a
* quiet search. Without a limit a frame read 5 LSB off, and runs stopped at a decision with a
* timestep too small. At 200 ps the 2 ns code of transfer at ff_hot came out 23 LSB low, and at
* 100 ps transfer read the codes of 50 ps at tt and ss_cold and one code 1 LSB apart at ff_hot,
* in about 30 % fewer steps (doc/notes/macro.md).
set xtrtol=7

* the first stop comes at once, so every phase below is a resume
stop when time > 1n
tran 1n $&tstop 0 100p
foreach start $frames
  let strict = ($start + 30) * 1e-9
  let loose = ($start + 80) * 1e-9
  delete all
  stop when time > $&strict
  resume
  set xtrtol=1
  delete all
  stop when time > $&loose
  resume
  set xtrtol=7
end

* a resume after the last point would start the run again
delete all
let last = time[length(time) - 1]
if last < tstop - 1p
  resume
end
.endc
