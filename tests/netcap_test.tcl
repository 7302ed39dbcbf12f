# Net capacitance script

source [file join $root scripts netcap.tcl]

proc write_netlist {name lines} {
    global work
    set channel [open $work/$name w]
    puts $channel "* extracted core"
    puts $channel ".subckt iqcore bbi_p bbi_n bbq_p bbq_n loi_p loi_n loq_p loq_n out_p out_n vbn_a vbn_b vss"
    puts $channel "X0 out_p loi_p ci_p vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=2.16 as=0.58 ps=2.16 w=5 l=0.15"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".ends"
    close $channel
}

# Each net's total in fF: loi_p 13.0, loi_n 12.0, loq_p 14.5, loq_n 12.0, out_p 30.0, out_n 28.0
set core {
    "C0 loi_p vss 10.5f"
    "C1 loi_p loi_n 2.5f"
    "C2 loi_n vss 9.5f"
    "C3 loq_p vss 1.45e-14"
    "C4 loq_n vss 12fF"
    "C5 out_p vss 20.0f"
    "C6 out_p"
    "+ out_n 10f"
    "C7 out_n vss 18f"
    "C8 ci_p vss 3f"
}
write_netlist core.spice $core
write_netlist no_out_n.spice [lrange $core 0 5]
write_netlist garbled.spice [lreplace $core 2 2 "C2 loi_n vss 9.5x"]
write_netlist short.spice [lreplace $core 2 2 "C2 loi_n 9.5f"]
write_netlist empty.spice {}

test "netcap: totals and differences with their signs" {
    set figures [expect_figures netcap.tcl --dir $work --file core.spice]
    expect_near [dict get $figures c_loi_p_ff] 13.0 1e-9 c_loi_p_ff
    expect_near [dict get $figures c_loi_n_ff] 12.0 1e-9 c_loi_n_ff
    expect_near [dict get $figures c_loq_p_ff] 14.5 1e-9 c_loq_p_ff
    expect_near [dict get $figures c_loq_n_ff] 12.0 1e-9 c_loq_n_ff
    expect_near [dict get $figures c_out_p_ff] 30.0 1e-9 c_out_p_ff
    expect_near [dict get $figures c_out_n_ff] 28.0 1e-9 c_out_n_ff
    expect_near [dict get $figures lo_q_less_i_p_ff] 1.5 1e-9 lo_q_less_i_p_ff
    expect_near [dict get $figures lo_q_less_i_n_ff] 0.0 1e-9 lo_q_less_i_n_ff
    expect_near [dict get $figures lo_i_p_less_n_ff] 1.0 1e-9 lo_i_p_less_n_ff
    expect_near [dict get $figures lo_q_p_less_n_ff] 2.5 1e-9 lo_q_p_less_n_ff
    expect_near [dict get $figures out_p_less_n_ff] 2.0 1e-9 out_p_less_n_ff
}

test "netcap: SPICE values in every form" {
    expect_near [netcap::value 1.5f] 1.5e-15 1e-24 "1.5f"
    expect_near [netcap::value 0.4fF] 0.4e-15 1e-24 "0.4fF"
    expect_near [netcap::value 2.3e-15] 2.3e-15 1e-24 "2.3e-15"
    expect_near [netcap::value 1.2p] 1.2e-12 1e-21 "1.2p"
    expect_near [netcap::value 3meg] 3e6 1e-3 "3meg"
    expect_error {netcap::value 1.2.3f} "*not a SPICE value*"
    expect_error {netcap::value 5e} "*unknown unit*"
    expect_error {netcap::value 2q} "*unknown unit*"
}

test "netcap: missing net, garbled value, short line, no capacitors and no file fail" {
    expect_failure netcap.tcl "*no capacitor on net out_n*" --dir $work --file no_out_n.spice
    expect_failure netcap.tcl "*capacitor C2*unknown unit*" --dir $work --file garbled.spice
    expect_failure netcap.tcl "*too few fields*" --dir $work --file short.spice
    expect_failure netcap.tcl "*no capacitors*" --dir $work --file empty.spice
    expect_failure netcap.tcl "*no such file*" --dir $work --file absent.spice
}
