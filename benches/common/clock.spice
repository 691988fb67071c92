* calibration clock, 50 MHz, 100 ps edges, through 50 ohm; first rising edge at 5 ns
vclock clock_src 0 pulse(0 {dvdd} 5n 100p 100p 9.9n 20n)
rclock clock_src clk 50
