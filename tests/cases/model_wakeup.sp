* model test case: 10 MHz clock rising at 10 ns + k 100 ns, en at 95 ns
vclk clksrc 0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
ven ensrc 0 pulse(0 {vdd} 95n 1n 1n 1 2)
.end
