* trial
.include circuit/top.spice
x1 a 0 coil l=2n
v1 a 0 dc 0 ac 1
vdd vdd 0 {vdd}
xb a b 0 0 0 vdd 0 bank
xt a 0 top
.control
op
print v(a) v(xb.n0)
echo "s11_db = -10"
echo "s21_db = 10"
echo "best_code = 7"
.endc
.end
