macula-trim pixel rate against photocurrent at mid code, from 30 pA

.include bench/pixel_fixture.spice

* A membrane at the supply fires at once. That spike may or may not show as a falling request,
* so the periods are counted from the second fall, which always ends a full ramp and reset.
.ic v(xpixel.vmem)={vdd}

* The photodiode model's convergence test weighs its junction capacitance by the time step against
* abstol, and stops the run on a too small timestep as a pixel fires unless chgtol keeps the steps
* short ahead of the edge. With the default chgtol 2 to 8 runs in 21 stopped, with 1e-16 none.
.option reltol=1e-4 itl4=100 method=trap abstol=1e-15 chgtol=1e-16

.control
save req_n dvdd
let half = @vdvdd[dc] / 2
compose currents values 30p 40p 50p 65p 80p 100p 215.4p 464.2p 1n 2.154n 4.642n 10n
echo # currents $&currents > lin.dat
let index = 0
while index < length(currents)
  let current = currents[index]
  alter ipd dc = $&current
  let periods = 1 + 2 * (current ge 1n)
  let last = periods + 2

  * The run stops at the last fall that the rate needs, counted from 10 ns on. The fixed window is
  * only its limit, and its 4000th stays the largest step, so the rates keep their accuracy.
  let window = (periods + 2.5) * 40f / current + 2u
  let step = window / 4000
  set falls = 0
  while $falls lt $&last
    if $falls = 0
      stop when v(req_n) > $&half when time > 10n
      tran $&step $&window 0 $&step
    else
      stop when v(req_n) > $&half
      resume
    end
    delete all
    stop when v(req_n) < $&half
    resume
    delete all
    let count = $falls + 1
    set falls = "$&count"
  end

  meas tran first when v(req_n)=$&half fall=2
  meas tran final when v(req_n)=$&half fall=$&last
  let rate = periods / (final - first)
  echo "$&current $&rate" >> lin.dat
  setplot const
  let index = index + 1
end
rusage time
.endc

.end
