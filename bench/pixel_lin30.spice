macula-trim pixel rate against photocurrent at mid code, from 30 pA

.include bench/pixel_fixture.spice

* a membrane at the supply fires at once, so every run starts with a spike
.ic v(xpixel.vmem)={vdd}

* With gear, with the default ten iterations a time point, at abstol 100 fA or at reltol 1e-3 the
* solver stops on a too small timestep as the membrane creeps through the threshold at some corner.
.option reltol=1e-4 itl4=100 method=trap abstol=1e-15

.control
save req_n dvdd
echo "# current rate" > lin.dat
compose currents values 30p 40p 50p 65p 80p 100p 215.4p 464.2p 1n 2.154n 4.642n 10n
let index = 0
while index < length(currents)
  let current = currents[index]
  alter ipd dc = $&current
  let periods = 1 + 2 * (current ge 1n)
  let stop = (periods + 1.5) * 36f / current + 2u
  let step = stop / 4000
  tran $&step $&stop 0 $&step
  let half = v(dvdd)[0] / 2
  let last = periods + 1
  meas tran first when v(req_n)=$&half fall=1
  meas tran final when v(req_n)=$&half fall=$&last
  let rate = periods / (final - first)
  echo "$&current $&rate" >> lin.dat
  setplot const
  let index = index + 1
end
.endc

.end
