* Trim pins at mid code

vtp0 tp0 0 0
vtp1 tp1 0 0
vtp2 tp2 0 0
vtp3 tp3 0 0
vtp4 tp4 0 {vddd}
vtn0 tn0 0 0
vtn1 tn1 0 0
vtn2 tn2 0 0
vtn3 tn3 0 0
vtn4 tn4 0 {vddd}
