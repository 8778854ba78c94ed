* Supply power and start-up
.include ../circuits/rgc_tia.spice
.include lib/photodiode.sp
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Xdut inp inn outp outn iref bp bn bp bn x2p x2n x2p x2n vbi vbi olp oln ocp ocn vdd vdd 0 rgc_tia_open
Xpd inp j far 0 photodiode
Xpadn inn 0 pad
Xload outp outn 0 outload
Vdd vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Ipd far j dc 12u ac 1 pwl(0 12u 3u 12u 3.0002u 21.5u)

* OFFSET LOOP LINK
* The loop reaches the sink gates through 1 mOhm. For the held DC transfer the links are opened and
* the gates are held at their 12 uA operating point, which avoids a second netlist.
Rlkp olp ocp 1m
Rlkn oln ocn 1m
Rhdp ocp hdp 1e15
Rhdn ocn hdn 1e15
Vhdp hdp 0 dc 0
Vhdn hdn 0 dc 0

.control
* EXPECTED STEP
* Before the loop acts, the step follows the DC transfer from 12 to 21.5 uA with the loop held,
* compression included. floor is the share of it that the closed loop keeps at DC.
op
if length(v(inp)) < 1
  echo "power: operating point failed"
  quit 1
end
let out_low = v(outp) - v(outn)
let gate_p = v(ocp)
let gate_n = v(ocn)
set low = "$&out_low"
set gp = "$&gate_p"
set gn = "$&gate_n"
alter Ipd dc = 21.5u
op
let step_closed = v(outp) - v(outn) - $low
set closed = "$&step_closed"
alter Rlkp = 1e15
alter Rlkn = 1e15
alter Rhdp = 1m
alter Rhdn = 1m
alter Vhdp dc = $gp
alter Vhdn dc = $gn
op
let step_v = v(outp) - v(outn) - $low
let floor = $closed / step_v
set high = "$&step_v"
set kept = "$&floor"
alter Ipd dc = 22u
op
let slope_high = (v(outp) - v(outn) - $low - $high) / 0.5u
set sh = "$&slope_high"
alter Ipd dc = 12.5u
op
let slope_low = (v(outp) - v(outn) - $low) / 0.5u
let compress = $sh / slope_low
alter Rlkp = 1m
alter Rlkn = 1m
alter Rhdp = 1e15
alter Rhdn = 1e15
alter Ipd dc = 12u

* Judge the step 5 to 15 ns after its 0.2 ns edge, once the chain has settled and while the loop
* has taken only a few percent of it.
echo "step_v $high" > expected.txt
echo "floor $kept" >> expected.txt
echo "compress $&compress" >> expected.txt
echo "step 3e-6 3.0002e-6" >> expected.txt
echo "judge 3.005e-6 3.015e-6" >> expected.txt

* LOW CUTOFF
save v(outp) v(outn)
ac dec 20 1e3 100e6
wrdata lowcut.dat v(outp)-v(outn)
alter Ipd acmag = 0

* RAMP
save v(xdut.xcore.d1p) v(xdut.xcore.d1n) v(x2p) v(x2n) v(outp) v(outn) v(vdd) i(Vdd)
tran 0.5n 3.5u 0 0.5n
if length(time) < 2
  echo "power: tran did not finish"
  quit 1
end
let supply = -i(Vdd) * v(vdd)
wrdata startup.dat v(xdut.xcore.d1p) v(xdut.xcore.d1n) v(x2p) v(x2n) v(outp) v(outn) supply
.endc
.end
