* ixcor port 0 reads of bit cell ${cell} (1) and its partner (0), data bit ${bit}, ${corner}
.lib ${models} ${section}
.temp ${temp}
.options ${options}
.param supply=${vdd}

vvdd vdd 0 ${vdd}
vclk clk0 0 pwl(${clock})
vcsb csb0 0 0
vweb web0 0 ${vdd}
${address}
cload ${dout} 0 ${load}

${devices}

.ic ${initial}
.save v(clk0) v(${dout}) v(s_en0) v(${one}) v(${zero}) i(vvdd)
.tran ${step} ${stop} 0 ${max_step}
.end
