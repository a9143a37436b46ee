// Self-checking testbench for chimed_ctrl (RTL and gate level).
//   RTL : iverilog -g2012 -o x tb_chimed_ctrl.v chimed_ctrl.v
//   GL  : iverilog -g2012 -DGL -DFUNCTIONAL -DUNIT_DELAY=#1 tb_chimed_ctrl.v chimed_ctrl_gl.v primitives.v sky130_fd_sc_hd.v
// Parameters (override with iverilog -Ptb_chimed_ctrl.NAME=V): the DUT parameters
// RS/OQ/RC/RE and EXPECT_RE (what behaviour the checks expect: 1 retry, 0 latch-off).
// At gate level the DUT has no parameters: synthesise it with the same values.
// Plusargs: +trace=FILE writes one line per clock cycle with all outputs,
// sampled at the falling clock edge (inputs are also changed at the falling edge).
// Ends with "N passed, M failed"; on any failure it calls $fatal (vvp exits non-zero).
`timescale 1ns/1ps
`default_nettype none
module tb_chimed_ctrl;
    parameter integer RS = 4;      // RAMP_STEP_CYCLES
    parameter integer OQ = 3;      // OC_QUAL
    parameter integer RC = 20;     // RETRY_CYCLES
    parameter integer RE = 1;      // RETRY_EN given to the DUT
    parameter integer EXPECT_RE = 1;
    localparam real TCK = 4000.0;  // 250 kHz

    reg clk = 1'b0, rst_n = 1'b0, en = 1'b0, scs_n = 1'b1, sdi = 1'b0, oc = 1'b0;
    reg [2:0] trim_in = 3'd0;
    reg [1:0] dt_in = 2'd0;
    wire [2:0] trim;
    wire [1:0] dt;
    wire bridge_en, mute, fault;
    wire [3:0] ramp, fault_count;

`ifdef GL
    chimed_ctrl dut (
`else
    chimed_ctrl #(.RAMP_STEP_CYCLES(RS), .OC_QUAL(OQ), .RETRY_CYCLES(RC), .RETRY_EN(RE)) dut (
`endif
        .clk(clk), .rst_n(rst_n), .en(en), .trim_in(trim_in), .dt_in(dt_in),
        .scs_n(scs_n), .sdi(sdi), .oc(oc),
        .trim(trim), .dt(dt), .bridge_en(bridge_en), .mute(mute), .ramp(ramp),
        .fault(fault), .fault_count(fault_count));

    always #(TCK/2) clk = ~clk;

    integer cyc = 0;                 // number of rising edges seen
    always @(posedge clk) cyc <= cyc + 1;

    // ---------------- trace ----------------
    integer tf = 0;
    reg [1023:0] tname;
    initial begin
        if ($value$plusargs("trace=%s", tname)) begin
            tf = $fopen(tname, "w");
            $fwrite(tf, "# cyc rst_n en oc scs_n sdi | trim dt bridge_en mute ramp fault fault_count\n");
        end
    end
    always @(negedge clk)
        if (tf != 0)
            $fwrite(tf, "%0d %b %b %b %b %b | %b %b %b %b %b %b %b\n", cyc, rst_n, en, oc, scs_n, sdi,
                    trim, dt, bridge_en, mute, ramp, fault, fault_count);

    // ---------------- checking helpers ----------------
    integer npass = 0, nfail = 0;
    task check(input cond, input [8*96-1:0] msg);
        begin
            if (cond === 1'b1) npass = npass + 1;
            else begin
                nfail = nfail + 1;
                $display("FAIL @cyc %0d: %0s (trim=%b dt=%b br=%b mute=%b ramp=%0d fault=%b fc=%0d)",
                         cyc, msg, trim, dt, bridge_en, mute, ramp, fault, fault_count);
            end
        end
    endtask

    // all stimulus changes and checks happen at the falling edge
    task tick(input integer n);
        integer i;
        for (i = 0; i < n; i = i + 1) @(negedge clk);
    endtask

    task check_off(input [8*64-1:0] msg);
        check(bridge_en === 1'b0 && mute === 1'b1 && ramp === 4'd0, msg);
    endtask

    // serial frame: nb bits of 'bits' MSB first (bits[nb-1] first), one bit per clock
    task send(input [7:0] bits, input integer nb);
        integer i;
        begin
            scs_n = 1'b0;
            for (i = nb - 1; i >= 0; i = i - 1) begin
                sdi = bits[i];
                tick(1);
            end
            scs_n = 1'b1; sdi = 1'b0;
            tick(6);
        end
    endtask

    // wait (at most maxc cycles) for bridge_en to rise, then check the whole ramp:
    // codes 0..14 each held exactly RS cycles with mute high, then code 15 with mute low.
    // Returns the number of cycles waited before bridge_en rose in 'lat'.
    integer lat;
    task check_ramp(input integer maxc, input [8*48-1:0] tag);
        integer k, n;
        reg ok;
        begin
            lat = 0;
            while (bridge_en !== 1'b1 && lat < maxc) begin tick(1); lat = lat + 1; end
            check(bridge_en === 1'b1, {tag, ": bridge_en rises"});
            check(fault === 1'b0, {tag, ": fault low while ramping"});
            ok = 1'b1;
            for (k = 0; k < 15; k = k + 1) begin
                n = 0;
                while (ramp === k[3:0] && n <= RS + 1) begin
                    if (mute !== 1'b1 || bridge_en !== 1'b1) ok = 1'b0;
                    tick(1); n = n + 1;
                end
                if (n != RS) begin
                    ok = 1'b0;
                    $display("  ramp code %0d held %0d cycles, expected %0d", k, n, RS);
                end
            end
            check(ok, {tag, ": ramp codes 0..14 each exactly RS cycles, muted"});
            check(ramp === 4'd15 && mute === 1'b0 && bridge_en === 1'b1, {tag, ": ramp full, unmuted"});
        end
    endtask

    // assert oc for n cycles
    task pulse_oc(input integer n);
        begin oc = 1'b1; tick(n); oc = 1'b0; end
    endtask

    // ---------------- the test ----------------
    integer i, t0, nfc;
    reg ok2;
    initial begin
        // ---- reset, pin loading ----
        trim_in = 3'd5; dt_in = 2'd2;
        tick(2);
        check_off("reset: bridge off, muted");
        check(fault === 1'b0 && fault_count === 4'd0, "reset: no fault, count 0");
        check(trim === 3'd5 && dt === 2'd2, "reset: trim/dt follow pins");
        trim_in = 3'd3; dt_in = 2'd1;
        tick(1);
        check(trim === 3'd3 && dt === 2'd1, "reset: trim/dt follow pin change");
        rst_n = 1'b1;
        tick(1);
        trim_in = 3'd6; dt_in = 2'd3;
        tick(3);
        check(trim === 3'd3 && dt === 2'd1, "pins captured at first edge after reset");
        check_off("en low: bridge stays off");

        // dead-time code 0 is legal and loads from the pins
        rst_n = 1'b0; trim_in = 3'd7; dt_in = 2'd0; tick(2);
        rst_n = 1'b1; tick(1); trim_in = 3'd0; dt_in = 2'd3; tick(2);
        check(trim === 3'd7 && dt === 2'd0, "dt code 0 and trim 7 loaded from pins");

        // ---- serial interface ----
        send(8'b010_11, 5);
        check(trim === 3'd2 && dt === 2'd3, "serial: 5-bit frame loads trim=2 dt=3");
        send(8'b101_10, 5);
        check(trim === 3'd5 && dt === 2'd2, "serial: 5-bit frame loads trim=5 dt=2");
        send(8'b0001, 4);
        check(trim === 3'd5 && dt === 2'd2, "serial: 4-bit frame ignored");
        send(8'b011_001, 6);
        check(trim === 3'd5 && dt === 2'd2, "serial: 6-bit frame ignored");
        send(8'b000_00, 5);
        check(trim === 3'd0 && dt === 2'd0, "serial: all-zero frame loads");
        send(8'b110_01, 5);
        check(trim === 3'd6 && dt === 2'd1, "serial: trim=6 dt=1");
        check_off("serial: bridge stays off");

        // ---- enable and soft start ----
        en = 1'b1;
        check_ramp(10, "start");
        check(lat == 3, "start: bridge_en 3 falling edges after en (2-flop sync + FSM)");
        tick(10);
        check(ramp === 4'd15 && mute === 1'b0 && bridge_en === 1'b1 && fault === 1'b0, "run: steady");

        // ---- too-short over-current glitches must not trip ----
        pulse_oc(OQ - 1); tick(OQ + 4);
        check(bridge_en === 1'b1 && fault === 1'b0 && fault_count === 4'd0, "glitch OQ-1 cycles: no trip");
        pulse_oc(OQ - 1); tick(1); pulse_oc(OQ - 1); tick(OQ + 4);
        check(bridge_en === 1'b1 && fault === 1'b0 && fault_count === 4'd0, "two glitches with a gap: no trip");

        // ---- over-current event: trips after exactly OQ qualified cycles ----
        oc = 1'b1;
        tick(OQ + 1);
        check(bridge_en === 1'b1 && fault === 1'b0, "oc: still on after OQ+1 edges (sync latency)");
        tick(1);
        check(bridge_en === 1'b0 && fault === 1'b1, "oc: off after OQ+2 edges");
        check(mute === 1'b1 && ramp === 4'd0, "oc: muted, ramp 0 (safe state)");
        check(fault_count === 4'd1, "oc: fault_count 1");
        tick(2); oc = 1'b0;
        // shut down for exactly RC cycles, then soft start again
        if (EXPECT_RE != 0) begin
            check_ramp(RC + 5, "retry 1");
            check(lat == RC - 2, "retry 1: bridge off exactly RETRY_CYCLES cycles");
            check(fault_count === 4'd1, "retry 1: fault_count kept");
        end else begin
            tick(3 * RC);
            check(bridge_en === 1'b0 && fault === 1'b1, "latch-off: still off after 3*RETRY_CYCLES");
        end

        // ---- second fault, during the ramp this time ----
        if (EXPECT_RE != 0) begin
            en = 1'b0; tick(4);
            check_off("en low: off");
            check(fault === 1'b0 && fault_count === 4'd1, "en low: fault clear, count kept");
            en = 1'b1;
            while (bridge_en !== 1'b1) tick(1);
            tick(RS * 3 + 1);
            check(ramp === 4'd3 && mute === 1'b1, "second start ramping");
            pulse_oc(OQ + 2);
            check(bridge_en === 1'b0 && fault === 1'b1 && fault_count === 4'd2, "second fault during ramp, count 2");
            check_ramp(RC + 5, "retry 2");

            // ---- persistent over-current: repeated retries, counter saturates ----
            oc = 1'b1;
            nfc = 2; ok2 = 1'b1;
            for (i = 0; i < 16; i = i + 1) begin
                t0 = 0;
                while (fault !== 1'b1 && t0 < RC + 20) begin tick(1); t0 = t0 + 1; end
                if (i == 15) oc = 1'b0;   // let the last retry recover
                nfc = (nfc < 15) ? nfc + 1 : 15;
                if (fault_count !== nfc[3:0] || bridge_en !== 1'b0) ok2 = 1'b0;
                while (fault === 1'b1 && t0 < 2 * RC + 40) begin tick(1); t0 = t0 + 1; end
            end
            check(ok2, "persistent oc: retry/trip cycles, counter counts to 15");
            check(fault_count === 4'd15, "fault_count saturates at 15");
            check_ramp(RC + 20, "recovery");
            check(fault_count === 4'd15, "fault_count held after recovery");
        end

        // ---- reset clears the fault counter ----
        rst_n = 1'b0; tick(2);
        check(fault_count === 4'd0 && fault === 1'b0, "reset clears fault counter");
        check_off("reset: off");
        rst_n = 1'b1; tick(2);
        check_ramp(10, "start after reset");
        tick(3);

        $display("%0d passed, %0d failed", npass, nfail);
        if (tf != 0) $fclose(tf);
        if (nfail != 0) $fatal(1, "tb_chimed_ctrl: %0d checks failed", nfail);
        $finish;
    end

    // watchdog
    initial begin
        #(TCK * (2000 + 40 * RC + 40 * RS));
        $display("%0d passed, %0d failed", npass, nfail + 1);
        $fatal(1, "tb_chimed_ctrl: watchdog timeout");
    end
endmodule
`default_nettype wire
