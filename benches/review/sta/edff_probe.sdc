create_clock -name clk -period 10 -waveform {0 5} [get_ports clk]
