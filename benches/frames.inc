.control
* ngspice lowers trtol from 7 to 1 in a deck with XSPICE devices, and the control variable xtrtol
* sets it at every resume. A frame runs at three tolerances:
* - 1 from 30 ns into the frame, before ARM rises, until 1 ns after EDGE2 rises, where the gate
*   closes and the held voltage is set. Without a second edge it stays 1 until 80 ns.
* - 70 from there until 80 ns, 5 ns after ARM falls, and from the start of the run, or 65 ns before
*   each later frame, until 30 ns into it, where the carrier runs and the limiter settles on it. The
*   step limit then sets the steps.
* - 7 in the searches, from 80 ns into a frame until 65 ns before the next.
* With 1 until 80 ns and 7 before the frame (the deck of 4d0a455), the first frame of transfer at tt
* held 47.8161 mV at 80 ns and read code 99. With this deck it held 47.8162 mV and read 99, in 49 %
* less CPU (doc/notes/macro.md). With 7 throughout, the 0.5 ns frame of transfer held 0.4 mV less.
* The 100 ps step limit keeps the comparator's decisions in a quiet search and the limiter on the
* carrier. Without a limit a frame read 5 LSB off, and runs stopped at a decision with a timestep
* too small. At 200 ps the 2 ns code of transfer at ff_hot came out 23 LSB low, at 1 ns the first
* frame of transfer at tt lost its capture, and at 250 ps it stopped with a timestep too small.
* EDGE2 swings from 0 to VDDD, so 0.6 V lies inside it at every corner.
save v(xmacro.edge2)
set xtrtol=70

* the first stop comes at once, so every phase below is a resume
stop when time > 1n
tran 1n $&tstop 0 100p
foreach start $frames
  let early = ($start - 65) * 1e-9
  let strict = ($start + 30) * 1e-9
  let loose = ($start + 80) * 1e-9
  if time[length(time) - 1] < early
    delete all
    stop when time > $&early
    resume
  end
  set xtrtol=70
  delete all
  stop when time > $&strict
  resume
  set xtrtol=1
  delete all
  stop when v(xmacro.edge2) > 0.6
  stop when time > $&loose
  resume
  let closed = time[length(time) - 1] + 1e-9
  if closed < loose
    delete all
    stop when time > $&closed
    resume
    set xtrtol=70
    delete all
    stop when time > $&loose
    resume
  end
  set xtrtol=7
end

* a resume after the last point would start the run again
delete all
let last = time[length(time) - 1]
if last < tstop - 1p
  resume
end
.endc
