// ----------------------------------------------------------------------
// ctrl_tb.sv              Self-checking bench and reset test of ctrl
// ----------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_tb;

    // ------------------------------------------------------------ timing
    localparam real PERIOD        = 100.0;
    localparam real HALF          = PERIOD / 2;
    localparam real SETTLE        = 5.0;
    localparam real STEP          = 0.25;
    localparam real LAG           = 0.001;
    localparam real SAMPLE_OFFSET = 0.003;
    localparam real PAIR_SKEW     = 0.5;
    localparam real SHORT_SKEW    = 0.1;
    localparam real LONG_SKEW     = 1.5;
    localparam real PHI2_END_MIN  = 0.3;
    localparam real PHI2_END_MAX  = 3.0;
    localparam real TIME_LIMIT    = 2.0e5;

    // ------------------------------------------------------------ rules
    localparam int COMPLEMENT          = 0;
    localparam int PHASE_CLOCK         = 1;
    localparam int PHASE_OVERLAP       = 2;
    localparam int P2_BEFORE_P1        = 3;
    localparam int P1_BEFORE_P2        = 4;
    localparam int P1E_LEAD            = 5;
    localparam int PHI2_END            = 6;
    localparam int DECODE              = 7;
    localparam int SELECT_OUTSIDE_PHI2 = 8;
    localparam int BREAK_BEFORE_MAKE   = 9;
    localparam int RESET_HOLD          = 10;
    localparam int RULES               = 11;

    function automatic string rule_name(input int rule);
        case (rule)
            COMPLEMENT:          return "complement";
            PHASE_CLOCK:         return "phase_clock";
            PHASE_OVERLAP:       return "phase_overlap";
            P2_BEFORE_P1:        return "p2_before_p1";
            P1_BEFORE_P2:        return "p1_before_p2";
            P1E_LEAD:            return "p1e_lead";
            PHI2_END:            return "phi2_end";
            DECODE:              return "decode";
            SELECT_OUTSIDE_PHI2: return "select_outside_phi2";
            BREAK_BEFORE_MAKE:   return "break_before_make";
            RESET_HOLD:          return "reset_hold";
            default:             return "unknown_rule";
        endcase
    endfunction

    // ------------------------------------------------------------ device
    logic clock_run   = 1'b0;
    logic clock_free  = 1'b1;
    logic clock_held  = 1'b0;
    logic RST_N, DEC_HI, DEC_LO;
    wire  CLK = clock_free ? clock_run : clock_held;
    wire  P1, P1B, P1E, P1EB, P2, P2B, SELP, SELPB, SELZ, SELZB, SELN, SELNB;

    ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .DEC_HI(DEC_HI), .DEC_LO(DEC_LO),
        .P1(P1), .P1B(P1B), .P1E(P1E), .P1EB(P1EB), .P2(P2), .P2B(P2B),
        .SELP(SELP), .SELPB(SELPB), .SELZ(SELZ), .SELZB(SELZB), .SELN(SELN), .SELNB(SELNB)
    );

    wire [11:0] outputs = {P1, P1B, P1E, P1EB, P2, P2B, SELP, SELPB, SELZ, SELZB, SELN, SELNB};
    wire [2:0]  selects = {SELP, SELZ, SELN};

    function automatic string output_name(input int bit_index);
        case (bit_index)
            11: return "P1";    10: return "P1B";   9: return "P1E";   8: return "P1EB";
            7:  return "P2";    6:  return "P2B";   5: return "SELP";  4: return "SELPB";
            3:  return "SELZ";  2:  return "SELZB"; 1: return "SELN";  0: return "SELNB";
            default: return "?";
        endcase
    endfunction

    function automatic string select_name(input int index);
        case (index)
            2: return "SELP";
            1: return "SELZ";
            0: return "SELN";
            default: return "?";
        endcase
    endfunction

    // Thermometer decode of DEC_HI DEC_LO, as {SELP, SELZ, SELN}.
    function automatic logic [2:0] decoded(input logic high, input logic low);
        case ({high, low})
            2'b00:   return 3'b001;
            2'b01:   return 3'b010;
            2'b11:   return 3'b100;
            2'b10:   return 3'b010;
            default: return 3'bxxx;
        endcase
    endfunction

    // ------------------------------------------------------------ failure log
    int  failures [RULES];
    bit  failing  [RULES];
    int  reset_unknown = 0;

    task automatic fail(input int rule, input string detail);
        failures[rule]++;
        $display("%12.3f ns  %-20s %s", $realtime, rule_name(rule), detail);
    endtask

    // ------------------------------------------------------------ margins
    localparam int MARGINS = 5;

    real margin_low  [MARGINS];
    real margin_high [MARGINS];
    int  phi2_changes = 0;
    int  unknown_reads = 0;

    function automatic string margin_name(input int margin);
        case (margin)
            0:       return "P2 fall to P1 rise";
            1:       return "P1 fall to P2 rise";
            2:       return "P1E fall to P1 fall";
            3:       return "CLK rise to P2 fall";
            4:       return "select fall to select rise";
            default: return "?";
        endcase
    endfunction

    task automatic note_margin(input int margin, input real value);
        if (value < margin_low[margin])  margin_low[margin]  = value;
        if (value > margin_high[margin]) margin_high[margin] = value;
    endtask

    initial
        for (int margin = 0; margin < MARGINS; margin++) begin
            margin_low[margin]  = 1.0e9;
            margin_high[margin] = -1.0e9;
        end

    // ------------------------------------------------------------ edge times
    real clock_rise = -1.0e9, reset_fall = -1.0e9;
    real p1_fall = -1.0e9, p1e_fall = -1.0e9, p2_fall = -1.0e9;
    real select_fall [3] = '{-1.0e9, -1.0e9, -1.0e9};
    real clock_change = 0.0, reset_change = 0.0, pins_change = 0.0;

    logic clock_was = 1'bx, p1_was = 1'bx, p1e_was = 1'bx, p2_was = 1'bx;
    logic [2:0] selects_were = 3'bxxx;

    always @(CLK) begin
        clock_change = $realtime;
        if (clock_was === 1'b0 && CLK === 1'b1) clock_rise = $realtime;
        clock_was = CLK;
    end

    always @(RST_N) begin
        reset_change = $realtime;
        if (RST_N === 1'b0) reset_fall = $realtime;
    end

    always @(DEC_HI, DEC_LO) begin
        pins_change = $realtime;
        if (P2 === 1'b1) phi2_changes++;
    end

    // ------------------------------------------------------------ edge order
    // Strict order is checked at the later edge itself: an edge in the same
    // time step as the one it must follow counts as a failure.

    always @(P1) begin
        if (p1_was === 1'b0 && P1 === 1'b1) begin
            if (!(P2 === 1'b0 && p2_fall < $realtime))
                fail(P2_BEFORE_P1, "P1 rose before P2 fell");
            else
                note_margin(0, $realtime - p2_fall);
        end
        if (p1_was === 1'b1 && P1 === 1'b0) begin
            if (!(P1E === 1'b0 && p1e_fall < $realtime))
                fail(P1E_LEAD, "P1 fell before P1E fell");
            else
                note_margin(2, $realtime - p1e_fall);
            p1_fall = $realtime;
        end
        p1_was = P1;
    end

    always @(P1E) begin
        if (p1e_was === 1'b1 && P1E === 1'b0) p1e_fall = $realtime;
        p1e_was = P1E;
    end

    always @(P2) begin
        if (p2_was === 1'b0 && P2 === 1'b1) begin
            if (!(P1 === 1'b0 && P1E === 1'b0 && p1_fall < $realtime && p1e_fall < $realtime))
                fail(P1_BEFORE_P2, "P2 rose before P1 and P1E fell");
            else
                note_margin(1, $realtime - (p1_fall > p1e_fall ? p1_fall : p1e_fall));
        end
        if (p2_was === 1'b1 && P2 === 1'b0) begin
            p2_fall = $realtime;
            // only a clock edge ends phi2 when reset has stayed high since it
            if (RST_N === 1'b1 && reset_fall < clock_rise) begin
                if ($realtime - clock_rise < PHI2_END_MIN || $realtime - clock_rise > PHI2_END_MAX)
                    fail(PHI2_END, $sformatf("P2 fell %0.3f ns after CLK rose", $realtime - clock_rise));
                else
                    note_margin(3, $realtime - clock_rise);
            end
        end
        p2_was = P2;
    end

    always @(selects) begin
        for (int i = 0; i < 3; i++) begin
            if (selects_were[i] === 1'b0 && selects[i] === 1'b1) begin
                for (int j = 0; j < 3; j++) begin
                    if (j != i && !(selects[j] === 1'b0 && select_fall[j] < $realtime))
                        fail(BREAK_BEFORE_MAKE, $sformatf("%s rose before %s fell", select_name(i), select_name(j)));
                    else if (j != i && $realtime - select_fall[j] < SETTLE)
                        note_margin(4, $realtime - select_fall[j]);
                end
            end
            if (selects_were[i] === 1'b1 && selects[i] === 1'b0) select_fall[i] = $realtime;
        end
        selects_were = selects;
    end

    // ------------------------------------------------------------ overlaps
    // Checked 1 ps after any change, so that edges of one time step have all
    // landed: P1E may rise in the same step as P2 falls, and a select falls
    // with P2 through an identical driver.

    bit overlap_was = 0, outside_was = 0, several_was = 0;

    always @(P1, P1E, P2, selects) begin : overlap
        bit overlap_now, outside_now, several_now;
        #(LAG);
        overlap_now = P2 === 1'b1 && (P1 === 1'b1 || P1E === 1'b1);
        outside_now = (SELP === 1'b1 || SELZ === 1'b1 || SELN === 1'b1)
                      && !(P2 === 1'b1 && P1 === 1'b0 && P1E === 1'b0);
        several_now = (SELP === 1'b1) + (SELZ === 1'b1) + (SELN === 1'b1) > 1;
        if (overlap_now && !overlap_was)
            fail(PHASE_OVERLAP, $sformatf("P2 %b with P1 %b P1E %b", P2, P1, P1E));
        if (outside_now && !outside_was)
            fail(SELECT_OUTSIDE_PHI2, $sformatf("selects %b with P1 %b P1E %b P2 %b", selects, P1, P1E, P2));
        if (several_now && !several_was)
            fail(BREAK_BEFORE_MAKE, $sformatf("selects %b high together", selects));
        overlap_was = overlap_now;
        outside_was = outside_now;
        several_was = several_now;
    end

    // ------------------------------------------------------------ settled state
    // Sampled every STEP once the inputs that matter have been still for
    // SETTLE. A rule counts one failure each time it starts failing.

    real pair_bad_since [6];
    bit  pair_failing   [6];

    function automatic bit complementary(input logic a, input logic b);
        return (a === 1'b1 && b === 1'b0) || (a === 1'b0 && b === 1'b1);
    endfunction

    task automatic check_settled();
        bit        bad    [RULES];
        string     detail [RULES];
        logic [2:0] expected;
        bit        in_reset, running, pins_still;
        real       now;

        now        = $realtime;
        in_reset   = RST_N === 1'b0 && now - reset_change >= SETTLE;
        running    = RST_N === 1'b1 && now - reset_change >= SETTLE
                     && now - clock_change >= SETTLE && (CLK === 1'b0 || CLK === 1'b1);
        pins_still = now - pins_change >= SETTLE && (DEC_HI === 1'b0 || DEC_HI === 1'b1)
                     && (DEC_LO === 1'b0 || DEC_LO === 1'b1);

        for (int rule = 0; rule < RULES; rule++) bad[rule] = 0;

        // complementary pairs
        for (int pair = 0; pair < 6; pair++) begin
            if (complementary(outputs[2 * pair + 1], outputs[2 * pair])) begin
                pair_bad_since[pair] = now;
                pair_failing[pair]   = 0;
            end else if (now - pair_bad_since[pair] > PAIR_SKEW && !pair_failing[pair]) begin
                pair_failing[pair] = 1;
                fail(COMPLEMENT, $sformatf("%s %b %s %b", output_name(2 * pair + 1), outputs[2 * pair + 1],
                                           output_name(2 * pair), outputs[2 * pair]));
            end
        end

        // reset holds phi1
        if (in_reset && !(P1 === 1'b1 && P1E === 1'b1 && P2 === 1'b0 && selects === 3'b000)) begin
            bad[RESET_HOLD]    = 1;
            detail[RESET_HOLD] = $sformatf("P1 %b P1E %b P2 %b selects %b", P1, P1E, P2, selects);
        end

        // phases follow the clock
        if (running) begin
            if (CLK === 1'b1 && !(P1 === 1'b1 && P1E === 1'b1 && P2 === 1'b0)
                    || CLK === 1'b0 && !(P1 === 1'b0 && P1E === 1'b0 && P2 === 1'b1)) begin
                bad[PHASE_CLOCK]    = 1;
                detail[PHASE_CLOCK] = $sformatf("CLK %b with P1 %b P1E %b P2 %b", CLK, P1, P1E, P2);
            end
            expected = CLK === 1'b1 ? 3'b000 : decoded(DEC_HI, DEC_LO);
            if ((CLK === 1'b1 || pins_still) && selects !== expected) begin
                bad[DECODE]    = 1;
                detail[DECODE] = $sformatf("CLK %b DEC %b%b selects %b, %b expected",
                                           CLK, DEC_HI, DEC_LO, selects, expected);
            end
        end

        for (int rule = 0; rule < RULES; rule++) begin
            if (bad[rule] && !failing[rule]) fail(rule, detail[rule]);
            failing[rule] = bad[rule];
        end
    endtask

    // Samples fall 3 ps off the 10 ps grid of every stimulus and cell edge,
    // so that a sample never races an input change of the same time step.
    initial begin
        #(SETTLE + SAMPLE_OFFSET);
        for (int pair = 0; pair < 6; pair++) pair_bad_since[pair] = $realtime;
        forever begin
            check_settled();
            #(STEP);
        end
    end

    // ------------------------------------------------------------ unknown outputs
    function automatic int unknown_count();
        int count = 0;
        for (int i = 0; i < 12; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
        return count;
    endfunction

    task automatic sample_unknown(input string when);
        int count = 0;
        unknown_reads++;
        for (int i = 11; i >= 0; i--)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                count++;
                $display("%12.3f ns  %-20s %s is %b %s", $realtime, "reset_unknown", output_name(i), outputs[i], when);
            end
        reset_unknown += count;
    endtask

    // ------------------------------------------------------------ stimulus helpers
    int  seed      = 20240611;
    real skews [5] = '{0.0, SHORT_SKEW, -SHORT_SKEW, LONG_SKEW, -LONG_SKEW};

    task automatic cycle_offset(input real offset);
        @(posedge clock_run);
        #(offset);
    endtask

    // A positive skew moves DEC_HI first, a negative one DEC_LO first.
    task automatic set_code(input logic [1:0] code, input real skew);
        if (skew > 0) begin
            DEC_HI = code[1];
            #(skew);
            DEC_LO = code[0];
        end else if (skew < 0) begin
            DEC_LO = code[0];
            #(-skew);
            DEC_HI = code[1];
        end else begin
            DEC_HI = code[1];
            DEC_LO = code[0];
        end
    endtask

    task automatic random_pins(input real span);
        real finish_at, wait_ns, skew;
        finish_at = $realtime + span;
        wait_ns   = 1.0 + ($unsigned($random(seed)) % 120) / 10.0;
        while ($realtime + wait_ns + LONG_SKEW < finish_at) begin
            #(wait_ns);
            skew = skews[$unsigned($random(seed)) % 5];
            set_code($unsigned($random(seed)) % 4, skew);
            wait_ns = 1.0 + ($unsigned($random(seed)) % 120) / 10.0;
        end
        #(finish_at - $realtime);
    endtask

    // Reset for the given time from now, with the pins moving at random. The
    // outputs are read for unknowns from one period after RST_N fell until
    // one period after it rose.
    task automatic reset_for(input real length);
        real start;
        start = $realtime;
        RST_N = 1'b0;
        fork
            random_pins(length);
            begin
                #(length);
                RST_N = 1'b1;
            end
            if (length >= PERIOD) begin
                #(PERIOD);
                sample_unknown("in reset");
                while ($realtime + 20.0 < start + length) begin
                    #(20.0);
                    sample_unknown("in reset");
                end
            end
        join
        #(start + length + 5.0 - $realtime);
        sample_unknown("after reset");
        #(45.0);
        sample_unknown("after reset");
        #(50.0);
        sample_unknown("after reset");
    endtask

    // ------------------------------------------------------------ stimulus
    string sdf_file;
    int    total;
    real   late [3] = '{50.5, 52.5, 99.5};

    always begin
        clock_run = 1'b1;
        #(HALF);
        clock_run = 1'b0;
        #(HALF);
    end

    initial begin
        #(TIME_LIMIT);
        $fatal(1, "bench ran past its time limit");
    end

    initial begin
        if (!$value$plusargs("sdf=%s", sdf_file))
            $fatal(1, "no +sdf=FILE given: the kit's cell models carry zero path delays");
        $sdf_annotate(sdf_file, dut);

        // power-up: reset held, pins unknown, CLK unknown for a while
        RST_N  = 1'b0;
        DEC_HI = 1'bx;
        DEC_LO = 1'bx;
        #(LAG);
        $display("info: %0d of 12 outputs unknown at 0+, before reset acts", unknown_count());

        fork
            begin
                #(120.0 - LAG);
                clock_free = 1'b0;
                clock_held = 1'bx;
                #(60.0);
                clock_free = 1'b1;
            end
            begin
                #(200.0 - LAG);
                random_pins(100.0);
            end
            begin
                #(PERIOD - LAG);
                repeat (11) begin
                    sample_unknown("in power-up reset");
                    #(20.0);
                end
            end
        join
        cycle_offset(20.0);
        RST_N = 1'b1;
        #(10.0);  sample_unknown("after power-up reset");
        #(50.0);  sample_unknown("after power-up reset");

        // every code for two cycles
        for (int code = 0; code < 4; code++) begin
            cycle_offset(20.0);
            set_code(code, 0.0);
            repeat (2) @(posedge clock_run);
        end

        // every ordered pair, changed inside phi2
        for (int first = 0; first < 4; first++)
            for (int second = 0; second < 4; second++) begin
                foreach (skews[k]) begin
                    cycle_offset(20.0);
                    set_code(first, 0.0);
                    #(55.0);
                    set_code(second, skews[k]);
                end
                foreach (late[k]) begin
                    cycle_offset(20.0);
                    set_code(first, 0.0);
                    #(late[k] - 20.0);
                    set_code(second, 0.0);
                end
            end

        // reset in phi1 to phi2, in phi2 to phi1, and within each phase
        cycle_offset(20.0);  reset_for(255.0);
        cycle_offset(75.0);  reset_for(150.0);
        cycle_offset(60.0);  reset_for(30.0);
        cycle_offset(10.0);  reset_for(30.0);
        cycle_offset(75.0);  reset_for(1.0);
        cycle_offset(20.0);  reset_for(1.0);

        // reset with the clock stopped low, then high
        cycle_offset(75.0);
        RST_N      = 1'b0;
        clock_held = 1'b0;
        clock_free = 1'b0;
        random_pins(300.0);
        sample_unknown("in reset, clock stopped low");
        cycle_offset(60.0);
        clock_free = 1'b1;
        cycle_offset(25.0);
        clock_held = 1'b1;
        clock_free = 1'b0;
        random_pins(300.0);
        sample_unknown("in reset, clock stopped high");
        cycle_offset(25.0);
        clock_free = 1'b1;
        RST_N      = 1'b1;

        // random decisions at random times
        repeat (2) @(posedge clock_run);
        random_pins(200 * PERIOD);
        repeat (3) @(posedge clock_run);

        $display("");
        $display("info: %0d pin changes inside phi2, %0d reads of the outputs for unknowns",
                 phi2_changes, unknown_reads);
        $display("");
        $display("margin                       lowest ns  highest ns");
        for (int margin = 0; margin < MARGINS; margin++)
            if (margin_low[margin] > margin_high[margin])
                $display("%-26s  %10s  %10s", margin_name(margin), "none", "none");
            else
                $display("%-26s  %10.3f  %10.3f", margin_name(margin), margin_low[margin], margin_high[margin]);
        $display("");
        $display("rule                  failures");
        for (int rule = 0; rule < RULES; rule++)
            $display("%-20s  %8d", rule_name(rule), failures[rule]);
        $display("");
        total = 0;
        for (int rule = 0; rule < RULES; rule++) total += failures[rule];
        $display("failures = %0d", total);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
