* ixcor input capacitance of ${pin}, ${corner}
${models}
.temp ${temp}
.options method=gear

vvdd vdd 0 ${vdd}
vpin ${node} 0 pwl(${ramp})

${devices}

.save v(${node}) i(vpin)
.tran ${step} ${stop} 0 ${max_step}
.end
