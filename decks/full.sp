* ixcor full netlist of the macro, port ${port} reads of bit cell ${cell} (1) and its partner (0), data bit ${bit}, ${corner}
${models}
.temp ${temp}
.options ${options}

vvdd vdd 0 ${vdd}
${clocks}
${controls}
cload ${dout} 0 ${load}

${devices}

${wires}

${analysis}
.end
