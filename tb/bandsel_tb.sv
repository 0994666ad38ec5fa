// ------------------------------------------------------------------------------
// bandsel_tb.sv   self-checking band-select bench, behavioural VCO
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module bandsel_tb;

    // ---------------------------------------------------------------------------
    // bench constants
    // ---------------------------------------------------------------------------
    localparam int  MAX_TARGETS     = 1024;
    localparam real SPECIAL_REF_MHZ = 52.0;
    localparam real STARTUP_NS      = 370.0;   // above the 367 ns enable settling (bandswitch, ss_cold)
    localparam real BAND_LAG_NS     = 470.0;   // above the 469 ns band-change settling (ss_cold)
    localparam real CODE_LAG_NS     = 320.0;   // above the 315 ns MSB settling (ss_cold)
    localparam real EN_RULE_NS      = 1000.0;  // least time from en to a count window
    localparam real BAND_RULE_NS    = 703.0;   // least time from a band change: 1.5 times its settling
    localparam real CODE_RULE_NS    = 475.0;   // least time from a code change: 1.5 times the MSB settling
    localparam int  START_LIMIT     = 16;      // clk_ref cycles from start to busy
    localparam int  SEARCH_LIMIT    = 4096;    // clk_ref cycles from busy to done
    localparam int  ABORT_LIMIT     = 4;       // clk_ref cycles from en low to done
    localparam int  STOP_SLACK      = 4;       // clk_ref cycles past the timeout

    // ---------------------------------------------------------------------------
    // design under test
    // ---------------------------------------------------------------------------
    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        en      = 1'b0;
    logic        start   = 1'b0;
    logic [11:0] target  = 12'd0;
    logic        div_clk = 1'b0;
    wire         band;
    wire  [3:0]  code;
    wire         busy, done, error;

    // The design's own REACH_WEIGHT unless the runner sets one for a study.
`ifdef BENCH_REACH_WEIGHT
    bandsel #(.REACH_WEIGHT(`BENCH_REACH_WEIGHT)) dut (
`else
    bandsel dut (
`endif
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .en      (en),
        .start   (start),
        .target  (target),
        .div_clk (div_clk),
        .band    (band),
        .code    (code),
        .busy    (busy),
        .done    (done),
        .error   (error)
    );

    // ---------------------------------------------------------------------------
    // inputs: table and targets
    // ---------------------------------------------------------------------------
    real    f_low  [0:31];             // vtune 1.5 V
    real    f_mid  [0:31];             // vtune 0.9 V
    real    f_high [0:31];             // vtune 0.3 V
    real    targets [0:MAX_TARGETS-1];
    integer target_total;
    real    special_hz;
    integer refs_mhz [0:1];
    integer ref_total;

    task automatic read_inputs;
        reg [8*256:1] path;
        reg [8*16:1]  word;
        reg [8*64:1]  refs_text;
        integer       fd, n, count, i, b, c, seen [0:31];
        real          low, mid, high;
        begin
            if (!$value$plusargs("inputs=%s", path))
                $fatal(1, "bench: no +inputs=PATH");
            if (!$value$plusargs("refs_mhz=%s", refs_text))
                $fatal(1, "bench: no +refs_mhz=A,B");
            ref_total = $sscanf(refs_text, "%d,%d", refs_mhz[0], refs_mhz[1]);
            if (ref_total < 1)
                $fatal(1, "bench: refs_mhz unreadable");

            fd = $fopen(path, "r");
            if (fd == 0)
                $fatal(1, "bench: cannot open %0s", path);

            n = $fscanf(fd, "%s %d\n", word, count);
            if (n != 2 || word != "settings" || count != 32)
                $fatal(1, "bench: settings line unreadable");
            for (i = 0; i < 32; i = i + 1)
                seen[i] = 0;
            for (i = 0; i < 32; i = i + 1) begin
                n = $fscanf(fd, "%d %d %f %f %f\n", b, c, low, mid, high);
                if (n != 5 || b < 0 || b > 1 || c < 0 || c > 15 || seen[b * 16 + c])
                    $fatal(1, "bench: setting line %0d unreadable", i);
                if (!(low > 0.0 && low < mid && mid < high))
                    $fatal(1, "bench: setting %0d,%0d out of order", b, c);
                seen[b * 16 + c] = 1;
                f_low[b * 16 + c]  = low;
                f_mid[b * 16 + c]  = mid;
                f_high[b * 16 + c] = high;
            end

            n = $fscanf(fd, "%s %d\n", word, target_total);
            if (n != 2 || word != "targets" || target_total < 1 || target_total > MAX_TARGETS)
                $fatal(1, "bench: targets line unreadable");
            for (i = 0; i < target_total; i = i + 1) begin
                n = $fscanf(fd, "%f\n", targets[i]);
                if (n != 1 || !(targets[i] > 0.0))
                    $fatal(1, "bench: target %0d unreadable", i);
            end

            n = $fscanf(fd, "%s %f\n", word, special_hz);
            if (n != 2 || word != "special" || !(special_hz > 0.0))
                $fatal(1, "bench: special line unreadable");
            $fclose(fd);
        end
    endtask

    // ---------------------------------------------------------------------------
    // reference clock
    // ---------------------------------------------------------------------------
    real ref_mhz = 0.0;

    initial begin
        wait (ref_mhz > 0.0);
        forever #(500.0 / ref_mhz) clk_ref = ~clk_ref;
    end

    // ---------------------------------------------------------------------------
    // behavioural VCO
    // ---------------------------------------------------------------------------
    integer applied    = -1;           // setting index {band, code}
    integer held       = -1;           // setting still oscillating during the lag
    real    hold_until = 0.0;
    real    en_rise_ns = 0.0;
    logic   vco_hold   = 1'b0;         // the bench stops div_clk while en stays high

    always @(band or code) begin
        if (band !== 1'bx && ^code !== 1'bx) begin
            if (applied < 0) begin
                applied = {27'd0, band, code};
                held    = applied;
            end else begin
                if ($realtime >= hold_until)
                    held = applied;
                if (band != applied[4] && $realtime + BAND_LAG_NS > hold_until)
                    hold_until = $realtime + BAND_LAG_NS;
                if (code != applied[3:0] && $realtime + CODE_LAG_NS > hold_until)
                    hold_until = $realtime + CODE_LAG_NS;
                applied = {27'd0, band, code};
            end
        end
    end

    always @(posedge en)
        en_rise_ns = $realtime;

    function automatic real vco_hz;
        begin
            vco_hz = f_mid[($realtime < hold_until) ? held : applied];
        end
    endfunction

    initial begin
        forever begin
            wait (en === 1'b1 && !vco_hold && applied >= 0);
            if ($realtime < en_rise_ns + STARTUP_NS) begin
                #(en_rise_ns + STARTUP_NS - $realtime);
            end else begin
                #(8.0e9 / vco_hz());
                if (en === 1'b1 && !vco_hold && $realtime >= en_rise_ns + STARTUP_NS)
                    div_clk = ~div_clk;
            end
        end
    end

    // ---------------------------------------------------------------------------
    // searches
    // ---------------------------------------------------------------------------
    integer searches       = 0;
    integer failures       = 0;
    integer early          = 0;      // count windows opened too soon in this search
    real    gate_fall_ns   = 0.0;
    real    band_change_ns = 0.0;
    real    code_change_ns = 0.0;

    always @(band)
        band_change_ns = $realtime;

    always @(code)
        code_change_ns = $realtime;

    always @(posedge dut.gate)
        if ($realtime - en_rise_ns < EN_RULE_NS || $realtime - band_change_ns < BAND_RULE_NS
            || $realtime - code_change_ns < CODE_RULE_NS)
            early = early + 1;

    always @(negedge dut.gate)
        gate_fall_ns = $realtime;

    function automatic integer count_for(input real f_target, input real mhz);
        real counts;
        begin
            counts = f_target / 16.0 * 256.0 / (mhz * 1.0e6);
            count_for = (counts > 4095.0) ? 4095 : $rtoi(counts + 0.5);
        end
    endfunction

    function automatic integer holds(input real f_target);
        integer index;
        begin
            index = {27'd0, band, code};
            holds = (f_low[index] <= f_target && f_target <= f_high[index]);
        end
    endfunction

    task automatic cycles(input integer n);
        integer i;
        begin
            for (i = 0; i < n; i = i + 1)
                @(negedge clk_ref);
        end
    endtask

    task automatic pulse_start(input real f_target);
        begin
            @(negedge clk_ref);
            early  = 0;
            target = count_for(f_target, ref_mhz);
            start  = 1'b1;
            cycles(4);
            start  = 1'b0;
        end
    endtask

    // busy within START_LIMIT cycles of the start edge; result 0 if it never came
    task automatic wait_busy(output integer seen);
        integer n;
        begin
            n = 0;
            while (busy !== 1'b1 && n < START_LIMIT) begin
                @(negedge clk_ref);
                n = n + 1;
            end
            seen = (busy === 1'b1);
        end
    endtask

    task automatic wait_done(output integer n);
        begin
            n = 0;
            while (!(done === 1'b1 && busy === 1'b0) && n < SEARCH_LIMIT) begin
                @(negedge clk_ref);
                n = n + 1;
            end
        end
    endtask

    task automatic recover;
        begin
            rst_n = 1'b0;
            cycles(4);
            rst_n = 1'b1;
            cycles(4);
        end
    endtask

    task automatic report(input [8*12:1] kind, input real f_target, input integer n, input integer ended_well);
        integer pass;
        begin
            pass     = ended_well && early == 0;
            searches = searches + 1;
            if (!pass)
                failures = failures + 1;
            $display("search kind=%0s ref_mhz=%0d target_hz=%0.1f target_count=%0d band=%b code=%0d done=%b busy=%b error=%b early=%0d cycles=%0d result=%0s",
                     kind, $rtoi(ref_mhz), f_target, count_for(f_target, ref_mhz), band, code, done, busy, error,
                     early, n, pass ? "pass" : "miss");
        end
    endtask

    // One whole search; en_late holds en low from the start edge for 500 ns.
    task automatic normal_search(input [8*12:1] kind, input real f_target, input integer en_late);
        integer seen, n, ended;
        begin
            pulse_start(f_target);
            if (en_late) begin
                #(500.0);
                @(negedge clk_ref);
                en = 1'b1;
            end
            wait_busy(seen);
            wait_done(n);
            ended = seen && done === 1'b1 && busy === 1'b0;
            report(kind, f_target, n, ended && error === 1'b0 && holds(f_target));
            if (!ended)
                recover;
        end
    endtask

    // en falls 100 cycles into the second count window; the search must end in ABORT_LIMIT cycles
    task automatic en_drop_search(input real f_target);
        integer seen, n, ended, gates;
        logic   last;
        begin
            pulse_start(f_target);
            wait_busy(seen);
            n = 0;
            gates = 0;
            last = dut.gate;
            while (gates < 2 && n < SEARCH_LIMIT) begin
                @(negedge clk_ref);
                n = n + 1;
                if (dut.gate === 1'b1 && last !== 1'b1)
                    gates = gates + 1;
                last = dut.gate;
            end
            cycles(100);
            en = 1'b0;
            n = 0;
            while (!(done === 1'b1 && busy === 1'b0) && n < SEARCH_LIMIT) begin
                @(negedge clk_ref);
                n = n + 1;
            end
            ended = seen && done === 1'b1 && busy === 1'b0 && error === 1'b1;
            report("en_drop", f_target, n, ended && n <= ABORT_LIMIT);
            if (!ended)
                recover;
        end
    endtask

    // div_clk held with en high; the search must end within the closed-flag timeout
    task automatic stopped_search(input real f_target);
        integer seen, n, ended, late;
        begin
            vco_hold = 1'b1;
            pulse_start(f_target);
            wait_busy(seen);
            wait_done(n);
            late  = $rtoi(($realtime - gate_fall_ns) * ref_mhz / 1000.0 + 0.5);
            ended = seen && done === 1'b1 && busy === 1'b0 && error === 1'b1;
            report("stopped", f_target, late, ended && late <= dut.CLOSE_TIMEOUT + STOP_SLACK);
            vco_hold = 1'b0;
            if (!ended)
                recover;
        end
    endtask

    // ---------------------------------------------------------------------------
    // sequence
    // ---------------------------------------------------------------------------
    integer r, i;

    initial begin
        rst_n = 1'b0;
        read_inputs;
        ref_mhz = refs_mhz[0];
        cycles(8);
        rst_n = 1'b1;
        cycles(8);

        for (r = 0; r < ref_total; r = r + 1) begin
            ref_mhz = refs_mhz[r];
            cycles(8);
            for (i = 0; i < target_total; i = i + 1)
                normal_search("sweep", targets[i], r == 0 && i == 0);
        end

        ref_mhz = SPECIAL_REF_MHZ;
        cycles(8);
        en_drop_search(special_hz);
        cycles(52);
        en = 1'b1;
        normal_search("after_drop", special_hz, 0);

        stopped_search(special_hz);
        normal_search("after_stop", special_hz, 0);

        $display("bench end searches=%0d failures=%0d", searches, failures);
        $finish;
    end

endmodule
