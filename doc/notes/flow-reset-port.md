# Reset port without a clock

The first constraints gave rst_n only a bound (set_max_delay -ignore_clock_latency from the pin, and no hold check), because the bench releases the reset without regard to the clock. The flow ran clean, but check_setup in the timing sessions reported one input port without an input delay, so the port stood outside the checks that the other inputs get.

The SDC now gives rst_n an input delay of 0 against clk before the bound. The bound still replaces its recovery check, so the reset paths read the same slack as before (6.936 ns at slow on the same layout), and check_setup reports nothing at either corner.
