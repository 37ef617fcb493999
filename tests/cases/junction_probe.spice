* vb_sum of nb_fa_glbb_1 made a port and fed by an AC current, inputs held low
.include "{netlist}"
vdd vdd 0 {{vdd}}
x1 0 0 0 cout sum vdd 0 body nb_fa_glbb_1
cs sum 0 5f
co cout 0 5f
iprobe 0 body dc 0 ac 1
