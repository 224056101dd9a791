* ixcor port 0 writes of bit cell ${cell} (1 over 0, then 0 over 1) after a read of 0, partner ${partner} holding 1, data bit ${bit}, ${corner}
${models}
.temp ${temp}
.options ${options}

vvdd vdd 0 ${vdd}
vclk clk0 0 pwl(${clock})
${controls}

${devices}

.ic ${initial}
.save v(clk0) ${saved} i(vvdd)
.save ${bitlines}
.tran ${step} ${stop} 0 ${max_step}
.end
