// Calibration logic testbench

`timescale 1ns / 1ps
`default_nettype none

module ldo_cal_tb;

    localparam real HALF_PERIOD = 15258.789;
    localparam real PERIOD = 2.0 * HALF_PERIOD;
    localparam int  FIRST_PRESET_EDGE = 3;
    localparam int  FIRST_TRIAL_EDGE = 5;
    localparam int  LAST_EDGE = 11;
    localparam int  IDLE_CYCLES = 3;
    localparam int  RESET_CYCLES = 2;
    localparam real DECISION_DELAY = 2000.0;
    localparam real EDGE_WINDOW = 50.0;
    localparam real SAMPLE_DELAY = 0.7 * HALF_PERIOD;
    localparam int  MESSAGES_PER_CASE = 3;
    localparam int  PHASES = 7;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic       CMP;
    wire  [5:0] TRIM;
    wire        CAL;
    wire        PRESET;
    wire        DONE;

    ldo_cal dut (.*);

    real        balance;
    logic [5:0] expected_trim [LAST_EDGE + 1];
    logic       released = 1'b0;
    logic       checking = 1'b0;
    int         edge_count = 0;
    int         preset_pulses = 0;
    realtime    last_rise = 0.0;
    realtime    last_fall = 0.0;
    realtime    last_assert = 0.0;
    int         case_errors = 0;
    int         cases = 0;
    int         failures = 0;
    string      case_name = "power-up";

    // Release and assertion times of RST_N after a rising CLK edge
    function automatic real phase_of(input int p);
        case (p)
            0:       return 1.0;
            1:       return 100.0;
            2:       return HALF_PERIOD / 2.0;
            3:       return HALF_PERIOD - 1.0;
            4:       return HALF_PERIOD + 1.0;
            5:       return 1.5 * HALF_PERIOD;
            default: return PERIOD - 1.0;
        endcase
    endfunction

    // Bench clock, 32.768 kHz
    always #(HALF_PERIOD) CLK = ~CLK;

    always @(posedge CLK) begin
        last_rise = $realtime;
        if (released) edge_count++;
    end

    always @(negedge CLK) last_fall = $realtime;

    // Behavioural comparator
    // OUT falls as the code rises, and CMP is high when OUT is below the trip point. CMP is
    // unknown while PRESET is high, after TRIM moves, and once the loop is closed, so a decision
    // taken at any other time reaches TRIM as an unknown bit.
    always @(posedge PRESET) begin
        #20.0;
        CMP = 1'bx;
    end

    always @(TRIM) CMP = 1'bx;

    always @(negedge CAL) CMP = 1'bx;

    always @(negedge PRESET) begin
        logic [5:0] code;
        code = TRIM;
        #(DECISION_DELAY);
        if (PRESET === 1'b0 && CAL === 1'b1 && !$isunknown(TRIM) && TRIM === code)
            CMP = (real'(TRIM) > balance);
    end

    // Record a mismatch
    task automatic fail(input string message);
        case_errors++;
        if (case_errors <= MESSAGES_PER_CASE)
            $display("  %s, at %0.3f us: %s", case_name, $realtime / 1000.0, message);
    endtask

    // Compare the outputs with the sequence
    task automatic check_phase(input logic high);
        int         k;
        logic [5:0] trim;
        logic       preset;
        k = released ? edge_count : 0;
        if (k > LAST_EDGE) k = LAST_EDGE;
        trim = expected_trim[k];
        preset = high && released && edge_count >= FIRST_PRESET_EDGE && edge_count < LAST_EDGE;
        if (TRIM !== trim)
            fail($sformatf("TRIM %b after edge %0d, expected %b", TRIM, edge_count, trim));
        if (CAL !== (k < LAST_EDGE))
            fail($sformatf("CAL %b after edge %0d", CAL, edge_count));
        if (DONE !== (k >= LAST_EDGE))
            fail($sformatf("DONE %b after edge %0d", DONE, edge_count));
        if (PRESET !== preset)
            fail($sformatf("PRESET %b in the %s phase after edge %0d, expected %b",
                           PRESET, high ? "high" : "low", edge_count, preset));
    endtask

    // Sample each half period
    // The sample time stays clear of the release and assertion phases.
    always @(posedge CLK) begin
        #(SAMPLE_DELAY);
        if (checking) check_phase(1'b1);
    end

    always @(negedge CLK) begin
        #(SAMPLE_DELAY);
        if (checking) check_phase(1'b0);
    end

    // Check when outputs move
    // TRIM, CAL and DONE move only just after a rising CLK edge or when RST_N is asserted, and
    // PRESET rises only after a rising edge and falls only after a falling edge or in reset.
    always @(TRIM or CAL or DONE) begin
        if (checking && $realtime - last_rise > EDGE_WINDOW && $realtime - last_assert > EDGE_WINDOW)
            fail($sformatf("TRIM %b CAL %b DONE %b moved %0.1f ns after a rising edge",
                           TRIM, CAL, DONE, $realtime - last_rise));
    end

    always @(posedge PRESET) begin
        if (released) preset_pulses++;
        if (checking && $realtime - last_rise > EDGE_WINDOW)
            fail("PRESET rose away from a rising edge");
    end

    always @(negedge PRESET) begin
        if (checking && $realtime - last_fall > EDGE_WINDOW && $realtime - last_assert > EDGE_WINDOW)
            fail("PRESET fell away from a falling edge");
    end

    // Work out the search for one balance point
    // A trial bit is kept while CMP is low, that is while the code is below the balance point.
    task automatic plan_search(input real point);
        logic [5:0] code;
        logic [5:0] trial;
        balance = point;
        code = 6'd0;
        for (int k = 0; k < FIRST_TRIAL_EDGE; k++) expected_trim[k] = 6'd32;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trial = code | (6'd1 << bit_index);
            expected_trim[FIRST_TRIAL_EDGE + 5 - bit_index] = trial;
            if (real'(trial) < point) code = trial;
        end
        expected_trim[LAST_EDGE] = code;
    endtask

    // Assert RST_N at a phase and check the reset levels
    task automatic assert_reset(input real phase);
        @(posedge CLK);
        #(phase);
        RST_N = 1'b0;
        last_assert = $realtime;
        released = 1'b0;
        edge_count = 0;
        #10.0;
        if (TRIM !== 6'd32 || CAL !== 1'b1 || DONE !== 1'b0 || PRESET !== 1'b0)
            fail($sformatf("reset levels TRIM %b CAL %b DONE %b PRESET %b",
                           TRIM, CAL, DONE, PRESET));
    endtask

    // Release RST_N at a phase, run the search and idle
    task automatic run_search(input real phase);
        @(posedge CLK);
        #(phase);
        preset_pulses = 0;
        RST_N = 1'b1;
        released = 1'b1;
        edge_count = 0;
        wait (edge_count == LAST_EDGE + IDLE_CYCLES);
        @(negedge CLK);
        #(SAMPLE_DELAY + 1.0);
        if (preset_pulses != LAST_EDGE - FIRST_PRESET_EDGE)
            fail($sformatf("%0d PRESET pulses, expected %0d", preset_pulses,
                           LAST_EDGE - FIRST_PRESET_EDGE));
    endtask

    // Close one case
    task automatic close_case();
        cases++;
        if (case_errors > 0) begin
            failures++;
            $display("FAIL %s: %0d mismatches", case_name, case_errors);
        end
        case_errors = 0;
    endtask

    initial begin
        $display("calibration logic bench: codes 0 to 63, both near-balance signs, %0d release phases",
                 PHASES);

        // Power up in reset
        plan_search(32.1);
        checking = 1'b1;
        #1.0;
        RST_N = 1'b0;
        last_assert = $realtime;
        repeat (RESET_CYCLES) @(posedge CLK);
        close_case();

        // Sweep the target codes
        // The balance point lies 0.1 step above the target code, where the target's own trial is
        // kept by a small margin, or 0.1 step below the next code, whose trial is dropped by a
        // small margin. Either way the search must end on the target code.
        for (int code = 0; code < 64; code++) begin
            for (int sign = 0; sign < 2; sign++) begin
                for (int p = 0; p < PHASES; p++) begin
                    case_name = $sformatf("code %0d, CMP %s near balance, release phase %0d",
                                          code, sign ? "high" : "low", p);
                    plan_search(sign ? code + 0.9 : code + 0.1);
                    run_search(phase_of(p));
                    if (TRIM !== code[5:0])
                        fail($sformatf("final code %0d, expected %0d", TRIM, code));
                    assert_reset(phase_of((p + 3) % PHASES));
                    repeat (RESET_CYCLES) @(posedge CLK);
                    close_case();
                end
            end
            if (code % 16 == 15) $display("codes up to %0d done, %0d failures", code, failures);
        end

        $display("summary: cases %0d, failures %0d", cases, failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #(PERIOD * 40.0 * (64 * 2 * PHASES + 1));
        $display("timeout: the bench did not finish");
        $fatal(1);
    end

endmodule

`default_nettype wire
