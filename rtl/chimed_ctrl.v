// chimed_ctrl: controller of the chimed filterless BTL class-D driver.
//
// Clock: relaxation oscillator, 250 kHz nominal. Async active-low reset.
// Port order (d_cosim maps ports in declaration order, buses MSB first):
//   inputs : clk rst_n en trim_in[2:0] dt_in[1:0] scs_n sdi oc
//   outputs: trim[2:0] dt[1:0] bridge_en mute ramp[3:0] fault fault_count[3:0]
// See rtl/README.md for the serial frame, the FSM and the safe state.
`timescale 1ns/1ps
`default_nettype none
module chimed_ctrl #(
    parameter integer RAMP_STEP_CYCLES = 256,   // cycles per ramp code
    parameter integer OC_QUAL          = 3,     // consecutive synchronised oc cycles to trip
    parameter integer RETRY_CYCLES     = 25000, // cycles shut down before a retry
    parameter integer RETRY_EN         = 1      // 0: latch off after a fault
) (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       en,
    input  wire [2:0] trim_in,
    input  wire [1:0] dt_in,
    input  wire       scs_n,
    input  wire       sdi,
    input  wire       oc,
    output wire [2:0] trim,
    output wire [1:0] dt,
    output reg        bridge_en,
    output reg        mute,
    output reg  [3:0] ramp,
    output reg        fault,
    output reg  [3:0] fault_count
);
    localparam integer SW = (RAMP_STEP_CYCLES > 1) ? $clog2(RAMP_STEP_CYCLES) : 1;
    localparam integer QW = (OC_QUAL > 1) ? $clog2(OC_QUAL) : 1;
    localparam integer RW = (RETRY_CYCLES > 1) ? $clog2(RETRY_CYCLES) : 1;
    localparam integer S_LASTI = RAMP_STEP_CYCLES - 1;
    localparam integer Q_LASTI = OC_QUAL - 1;
    localparam integer R_LASTI = RETRY_CYCLES - 1;
    localparam [SW-1:0] S_LAST = S_LASTI[SW-1:0];  // last count of each counter
    localparam [QW-1:0] Q_LAST = Q_LASTI[QW-1:0];
    localparam [RW-1:0] R_LAST = R_LASTI[RW-1:0];

    localparam [1:0] S_IDLE = 2'd0, S_RAMP = 2'd1, S_RUN = 2'd2, S_FAULT = 2'd3;

    // ---------------- input synchronisers (2 flops each) ----------------
    reg [1:0] en_sy, oc_sy, cs_sy, di_sy;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en_sy <= 2'b00; oc_sy <= 2'b00; cs_sy <= 2'b11; di_sy <= 2'b00;
        end else begin
            en_sy <= {en_sy[0], en};
            oc_sy <= {oc_sy[0], oc};
            cs_sy <= {cs_sy[0], scs_n};
            di_sy <= {di_sy[0], sdi};
        end
    wire en_s = en_sy[1];
    wire oc_s = oc_sy[1];
    wire cs_s = cs_sy[1];
    wire di_s = di_sy[1];

    // ---------------- trim / dead-time registers ----------------
    // Until the first clock edge after reset the outputs follow the pins;
    // at that edge the pins are captured. A serial frame overwrites them.
    reg       loaded;
    reg [2:0] trim_q;
    reg [1:0] dt_q;
    reg [4:0] sh;       // serial shift register, MSB first: trim[2:0], dt[1:0]
    reg [2:0] nbits;    // bits received in the current frame, saturates at 7
    reg       cs_d;     // cs_s delayed: frame end = rising edge of cs_s
    wire      frame_end = cs_s & ~cs_d;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            loaded <= 1'b0; trim_q <= 3'd0; dt_q <= 2'd0;
            sh <= 5'd0; nbits <= 3'd0; cs_d <= 1'b1;
        end else begin
            cs_d <= cs_s;
            if (!cs_s) begin
                sh <= {sh[3:0], di_s};
                if (nbits != 3'd7) nbits <= nbits + 3'd1;
            end else begin
                nbits <= 3'd0;
            end
            if (!loaded) begin
                loaded <= 1'b1;
                trim_q <= trim_in;
                dt_q   <= dt_in;
            end else if (frame_end && nbits == 3'd5) begin
                trim_q <= sh[4:2];
                dt_q   <= sh[1:0];
            end
        end
    assign trim = loaded ? trim_q : trim_in;
    assign dt   = loaded ? dt_q   : dt_in;

    // ---------------- soft start / over-current / retry FSM ----------------
    reg [1:0]    state;
    reg [SW-1:0] scnt;   // ramp step counter
    reg [QW-1:0] qcnt;   // over-current qualification counter
    reg [RW-1:0] rcnt;   // retry interval counter

    wire bridge_on = (state == S_RAMP) || (state == S_RUN);
    wire trip      = bridge_on && oc_s && (qcnt == Q_LAST);

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= S_IDLE; bridge_en <= 1'b0; mute <= 1'b1; ramp <= 4'd0;
            fault <= 1'b0; fault_count <= 4'd0;
            scnt <= {SW{1'b0}}; qcnt <= {QW{1'b0}}; rcnt <= {RW{1'b0}};
        end else begin
            // qualification: consecutive synchronised oc cycles while the bridge is on
            if (bridge_on && oc_s && !trip) qcnt <= qcnt + 1'b1;
            else                            qcnt <= {QW{1'b0}};

            case (state)
            S_IDLE: begin
                if (en_s) begin
                    state <= S_RAMP; bridge_en <= 1'b1; mute <= 1'b1;
                    ramp <= 4'd0; scnt <= {SW{1'b0}};
                end
            end
            S_RAMP, S_RUN: begin
                if (!en_s) begin
                    state <= S_IDLE; bridge_en <= 1'b0; mute <= 1'b1; ramp <= 4'd0;
                end else if (trip) begin
                    state <= S_FAULT; bridge_en <= 1'b0; mute <= 1'b1; ramp <= 4'd0;
                    fault <= 1'b1; rcnt <= {RW{1'b0}};
                    if (fault_count != 4'hf) fault_count <= fault_count + 4'd1;
                end else if (state == S_RAMP) begin
                    if (scnt == S_LAST) begin
                        scnt <= {SW{1'b0}};
                        ramp <= ramp + 4'd1;
                        if (ramp == 4'd14) begin
                            state <= S_RUN; mute <= 1'b0;
                        end
                    end else begin
                        scnt <= scnt + 1'b1;
                    end
                end
            end
            default: begin // S_FAULT: bridge off (both legs low), muted
                if (!en_s) begin
                    state <= S_IDLE; fault <= 1'b0;
                end else if (RETRY_EN != 0) begin
                    if (rcnt == R_LAST) begin
                        state <= S_RAMP; bridge_en <= 1'b1; fault <= 1'b0;
                        ramp <= 4'd0; scnt <= {SW{1'b0}};
                    end else begin
                        rcnt <= rcnt + 1'b1;
                    end
                end
            end
            endcase
        end
endmodule
`default_nettype wire
