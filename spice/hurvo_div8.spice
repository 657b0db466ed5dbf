* ----------------------------------------------------------------------------
* hurvo_div8.spice: the test path's divide-by-8, three TSPC stages
* ----------------------------------------------------------------------------
* Three hurvo_tspc divide-by-2 stages in a ripple chain.
* CLK comes from hurvo_buf's OUT (rail to rail, f0 = 2.2 to 2.75 GHz); DIV8 = f0 / 8 (280 to 345 MHz)
* leaves the macro to the test counter's clock pin. Each stage's Q is its output inverter, so every
* stage drives the next one's four clock gates from a static node. The chain is not retimed: DIV8's
* edges lag CLK by three stage delays, which the counter does not see (it counts edges).
* TEN (the test path's enable): while low, each stage presets its QB high, so the divider has
* one DC state with the test path off (a TSPC with a held clock has a node with no DC path).
.subckt hurvo_div8 CLK DIV8 TEN VDD VSS
* first stage: toggles at up to 2.75 GHz at ss, 1.08 V, -40 C
XD1 CLK DIV2 VDD VSS TEN hurvo_tspc
* second stage: f0 / 4
XD2 DIV2 DIV4 VDD VSS TEN hurvo_tspc
* third stage: f0 / 8
XD3 DIV4 DIV8 VDD VSS TEN hurvo_tspc
.ends hurvo_div8
