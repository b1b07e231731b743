motbiq notch bench

* BR, Q setting 2, trim code 24
.param tpd=1 pdnext=0
.param pd=0 fs2=0 fs1=1 fs0=1 qs2=0 qs1=1 qs0=0
.param tr5=0 tr4=1 tr3=1 tr2=0 tr1=0 tr0=0
.param dcop=1
.include tb/dut.inc

.control
set num_threads=1

* find the notch on a coarse sweep
ac dec 20 1e6 100e6
let h = i(vout)
wrdata notch_coarse.txt h
let gain = abs(h)
let last = length(gain) - 1
let lowest = 1
let index = 1
while index < last
  if gain[index] < gain[lowest]
    let lowest = index
  end
  let index = index + 1
end
let low = real(frequency[lowest - 1])
let high = real(frequency[lowest + 1])

* resample between the coarse neighbours of the minimum
* The depth is read from the smallest sampled point, so the step here (about
* 0.1 %, which leaves a notch of Q setting 2 seen down to about 54 dB) sets how
* much of a deep notch the bench can see.
ac lin 241 $&low $&high
let h = i(vout)
wrdata notch_fine.txt h

* merge both sweeps in frequency order for the measurement
shell env LC_ALL=C sort -g -u -o notch_ac.txt notch_coarse.txt notch_fine.txt
.endc
.end
