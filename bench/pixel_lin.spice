macula-trim pixel rate against photocurrent at mid code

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
compose currents values 100p 215.4p 464.2p 1n 2.154n 4.642n 10n
echo # currents $&currents > lin.dat
let index = 0
while index < length(currents)
  let current = currents[index]
  alter ipd dc = $&current
  let periods = 1 + 2 * (current ge 1n)
  let stop = (periods + 2.5) * 40f / current + 2u
  let step = stop / 4000
  tran $&step $&stop 0 $&step
  let half = v(dvdd)[0] / 2
  let last = periods + 2
  meas tran first when v(req_n)=$&half fall=2
  meas tran final when v(req_n)=$&half fall=$&last
  let rate = periods / (final - first)
  echo "$&current $&rate" >> lin.dat
  setplot const
  let index = index + 1
end
.endc

.end
