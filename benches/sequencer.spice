* Hoist bench sequencer: the wake sequencer on vccd, driving the channel's en and boost
* A deck that includes it after fixture.spice drives wake_request and dir_request, leaves
* en_drive, boost_drive and dir_drive open, so that the fixture's three resistors carry
* no current, and sets clock_pulses (0 runs the clock to the end of the tran).

* 50 MHz clock, rising edges at 10 ns + k * 20 ns
Vclock clock_drive 0 pulse(0 {vdd_dig} 10n 200p 200p 9.8n 20n {clock_pulses})
Rclock clock_drive clock_in 1k

* The clock reaches the sequencer's pin through a kit buffer on vccd, so that the
* charge of its clock pins comes from vccd and counts in the power-down current.
xclock_buffer clock_in vss vss vccd vccd clk sky130_fd_sc_hd__clkbuf_1

* power-on reset, released at 0.1 us between two clock edges
Vreset reset_drive 0 pwl(0 0 0.1u 0 0.1002u {vdd_dig})
Rreset reset_drive rst_n 1k

Rwake wake_request wake 1k
Rdir_request dir_request dir_in 1k

* hold_cycles = 100 (binary 0110 0100, highest bit first) tied at the pins, and
* bias_dir driving the channel's dir
xsequencer vccd vss clk rst_n wake dir_in vss vccd vccd vss vss vccd vss vss en dir boost ready
+ wake_sequencer
