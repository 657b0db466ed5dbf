# ----------------------------------------------------------------------------
# hurvo_test.sdc: timing constraints of the test counter (rtl/hurvo_test.sv)
# ----------------------------------------------------------------------------
# Read by the OpenROAD flow (flow/config.mk) and by its timing report (flow/sta.tcl).
# Times in ns, loads in pF.
# Register instances are named by synthesis after the RTL's registers (en_d1$_DFF_PN0_, count[3]$_DFFE_PN0P_):
# the patterns below match those names, so each crossing names its own launch and capture registers.

# ---------------- Clocks ----------------
# CLK50: the tester's 50 MHz reference.
create_clock -name CLK50 -period 20.0 [get_ports CLK50]
# DIV8: the VCO divided by 8 (TSPC divider). The sweep of the CI run of commit 724a9ee reported 2604 MHz
# as the highest f0 over the corners (slow corner), so f0 / 8 = 325.5 MHz, a 3.07 ns period; 2.8 ns
# (357 MHz, f0 up to 2857 MHz) leaves 9 % for a faster process lot, a higher supply and the trim range.
create_clock -name DIV8 -period 2.8 [get_ports DIV8]
# The two clocks have no phase relation: every path between them is a named crossing below. No clock
# groups are declared, so that a crossing left unnamed is timed as a synchronous path and fails.

# Tester reference jitter and the divider's edge jitter, with the tree's modelling error.
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# On-chip variation: 5 % on every cell and net delay, early paths faster and late paths slower.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------- Ports ----------------
# Inputs are driven by a mid-size buffer of the chip's test logic; DIV8 by the divider's output inverter
# (a clock port of this block: its driver sets the tree's input slew).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK50 DIV8 RST_N}]
# CODE and DONE drive the chip's test multiplexer through about 200 um of wire: 20 fF.
set_load 0.020 [get_ports {CODE[*] DONE}]

# The tester launches RST_N from its CLK50 timing, 1 to 4 ns after the edge at the pin.
set_input_delay -max 4.0 -clock CLK50 [get_ports RST_N]
set_input_delay -min 1.0 -clock CLK50 [get_ports RST_N]
# The tester strobes CODE and DONE on the next CLK50 edge with a 5 ns set-up and no hold time.
set_output_delay -max 5.0 -clock CLK50 [get_ports {CODE[*] DONE}]
set_output_delay -min 0.0 -clock CLK50 [get_ports {CODE[*] DONE}]

# ---------------- Clock-domain crossings, one by one ----------------
# Each crossing keeps a bound on its longest delay (set_max_delay from the launch register's clock pin,
# without the clocks' tree latency) and has no hold check (set_false_path -hold): its capture clock has
# no phase relation to its launch, so a hold check would compare arbitrary edges.

# (1) RST_N into the CLK50 domain's reset synchroniser (rst50_q1, rst50_n): RST_N clears both registers
# asynchronously; at its release rst50_q1 may go metastable, but rst50_n samples it a full CLK50 period
# later and holds 0 until then (its own D is rst50_q1, still 0 before the release). The bound keeps the
# assertion and the release within a fifth of a CLK50 period of the pin (input delay included).
set_max_delay 8.0 -ignore_clock_latency -from [get_ports RST_N] -to [get_pins {rst50_q1*/RESET_B rst50_n*/RESET_B}]
set_false_path -hold -from [get_ports RST_N] -to [get_pins {rst50_q1*/RESET_B rst50_n*/RESET_B}]

# (2) RST_N into the DIV8 domain's reset synchroniser (rstd_q1, rstd_n): the same two-register scheme on
# DIV8; RST_N has no relation to DIV8 at all. Same bound as (1).
set_max_delay 8.0 -ignore_clock_latency -from [get_ports RST_N] -to [get_pins {rstd_q1*/RESET_B rstd_n*/RESET_B}]
set_false_path -hold -from [get_ports RST_N] -to [get_pins {rstd_q1*/RESET_B rstd_n*/RESET_B}]

# (3) The window enable into the DIV8 domain (win_en -> en_d1): win_en is a register output with no
# logic after it, and en_d2 samples en_d1 one DIV8 period later, so a metastable en_d1 resolves first.
# The window's opening and closing edges take the same wire and cells, so their delays cancel in the
# count (rise and fall differ by picoseconds, far below one 2.8 ns count); the bound of one DIV8 period
# keeps the count's latency from the edge to a single DIV8 cycle.
set_max_delay 2.8 -ignore_clock_latency -from [get_cells {win_en*}] -to [get_pins {en_d1*/D}]
set_false_path -hold -from [get_cells {win_en*}] -to [get_pins {en_d1*/D}]

# (4) The done flag into the CLK50 domain (done_d -> done_s1): done_d is a register output with no logic
# after it and rises once per measurement; done_s2 samples done_s1 a CLK50 period later. Bound: one
# DIV8 period, far inside the CLK50 period.
set_max_delay 2.8 -ignore_clock_latency -from [get_cells {done_d*}] -to [get_pins {done_s1*/D}]
set_false_path -hold -from [get_cells {done_d*}] -to [get_pins {done_s1*/D}]

# (5) CODE loaded from the DIV8 domain's count (count[7:0] -> CODE[7:0]): count last changes on the DIV8
# edge before the one that raises done_d, and CODE loads it on the CLK50 edge after done_s2 is high, at
# least two CLK50 periods (40 ns) later, so every bit of count is settled and no bit is sampled while it
# moves. The bound of half a CLK50 period keeps that margin whatever the placement. (When DIV8 is stopped
# or slower than about 20 MHz, DONE rises on the CLK50 timer alone and CODE takes count as it stands:
# the code then only says that the VCO failed, and its value is not a measurement.)
set_max_delay 10.0 -ignore_clock_latency -from [get_cells {count*}] -to [get_pins {CODE*/D}]
set_false_path -hold -from [get_cells {count*}] -to [get_pins {CODE*/D}]
