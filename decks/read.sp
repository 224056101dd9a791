* ixcor port ${port} reads of bit cell ${cell} (1) and its partner (0), data bit ${bit}, ${corner}
${models}
.temp ${temp}
.options ${options}

vvdd vdd 0 ${vdd}
vclk clk${port} 0 pwl(${clock})
${controls}
cload ${dout} 0 ${load}

${devices}

${start}
.save v(clk${port}) v(${dout}) v(s_en${port}) v(${one}) v(${zero}) ${bitlines} i(vvdd)
.tran ${step} ${stop} 0 ${max_step}
.end
