linearity cases: writes compressed_6.txt (six charges, 0.4 %/pC gain compression), missing_step.txt, minus_inf.txt and vector_step.txt with ngspice echo; run ngspice -b cases.sp here
v1 a 0 dc 1
r1 a 0 1k
.control
shell rm -f compressed_6.txt missing_step.txt minus_inf.txt vector_step.txt
op
let charges = vector(6)*0.28e-12 + 0.1e-12
let index = 0
while index < 6
  let q = charges[index]
  let step = -1e12*q*(1 - 0.004e12*q)
  echo "$&q $&step" >> compressed_6.txt
  let index = index + 1
end
let q = 1.5e-12
echo "$&q $&nosuch" >> missing_step.txt
let zero = 0
let step = ln(zero)
echo "$&q $&step" >> minus_inf.txt
let step = vector(3)
echo "$&q $&step" >> vector_step.txt
.endc
.end
