// Calibration logic reset test

`timescale 1ns / 1ps
`default_nettype none

module ldo_cal_reset_tb;

    localparam real HALF_PERIOD = 15258.789;
    localparam real PERIOD = 2.0 * HALF_PERIOD;
    localparam real CHECK_STEP = 50.0;
    localparam real RESET_SETTLE = 10.0;
    localparam int  RUN_CYCLES = 16;

    logic RST_N;
    logic checking = 1'b0;

    // Power up with CLK high, then with CLK low
    genvar i;
    generate
        for (i = 0; i < 2; i++) begin : power_up
            logic       CLK = (i == 0);
            logic       CMP;
            wire  [5:0] TRIM;
            wire        CAL;
            wire        PRESET;
            wire        DONE;
            wire  [8:0] outputs = {DONE, PRESET, CAL, TRIM};
            logic [8:0] unknown_seen = 9'b0;
            int         checks = 0;

            ldo_cal dut (.*);

            always #(HALF_PERIOD) CLK = ~CLK;

            // Known comparator
            // CMP follows the code against a balance point between codes 20 and 21, and stays
            // known whatever the logic does, so that only the logic's own state can be unknown.
            always @* CMP = $isunknown(TRIM) ? 1'b0 : (TRIM > 6'd20);

            // Look for unknown output bits
            task automatic look(input string when);
                for (int b = 0; b < 9; b++) begin
                    if ($isunknown(outputs[b]) && !unknown_seen[b]) begin
                        unknown_seen[b] = 1'b1;
                        $display("  unknown %s at %0.3f us, power-up with CLK %s, %s",
                                 output_name(b), $realtime / 1000.0, i == 0 ? "high" : "low", when);
                    end
                end
                checks++;
            endtask

            always @(outputs) if (checking) look("on a change");

            always begin
                #(CHECK_STEP);
                if (checking) look("in a periodic check");
            end
        end
    endgenerate

    function automatic string output_name(input int b);
        case (b)
            8:       return "DONE";
            7:       return "PRESET";
            6:       return "CAL";
            default: return $sformatf("TRIM[%0d]", b);
        endcase
    endfunction

    // Report both power-ups
    task automatic report_state();
        $display("power-up with CLK high: DONE %b TRIM %0d, with CLK low: DONE %b TRIM %0d",
                 power_up[0].DONE, power_up[0].TRIM, power_up[1].DONE, power_up[1].TRIM);
    endtask

    initial begin
        int unknown_outputs;
        $display("calibration logic reset test: RST_N asserted at power-up with CLK high and low");

        // Assert RST_N at power-up
        // Every state is unknown until then. Outputs are checked from 10 ns after the
        // assertion, through the search, the idle state and a second reset after DONE.
        RST_N = 1'bx;
        #1.0;
        RST_N = 1'b0;
        #(RESET_SETTLE);
        checking = 1'b1;
        power_up[0].look("after RST_N was asserted");
        power_up[1].look("after RST_N was asserted");

        // Release and run the search
        #(2.3 * PERIOD);
        RST_N = 1'b1;
        #(RUN_CYCLES * PERIOD);
        report_state();

        // Reset again after DONE, and run once more
        #(0.25 * PERIOD);
        RST_N = 1'b0;
        #(2.0 * PERIOD);
        RST_N = 1'b1;
        #(RUN_CYCLES * PERIOD);
        report_state();

        unknown_outputs = $countones(power_up[0].unknown_seen) + $countones(power_up[1].unknown_seen);
        $display("summary: checks %0d, unknown output bits %0d",
                 power_up[0].checks + power_up[1].checks, unknown_outputs);
        $finish;
    end

endmodule

`default_nettype wire
