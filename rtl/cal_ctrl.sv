// Lock flag and start-up trim of the charge pump's up source by successive approximation.
module cal_ctrl #(
    parameter int LOCK_WAIT = 128,   // reference cycles from reset release to the search at the latest
    parameter int SETTLE    = 12,    // reference cycles from release of hold to ready
    parameter int QUIET     = 32     // quiet reference cycles that raise lock, at least 2
) (
    input  logic       clk,          // 12 MHz reference
    input  logic       rstn,
    input  logic       cmp,          // vcap above dum: too much up current
    input  logic       slip,         // the last cycle's phase error exceeded tau
    input  logic       div_late,     // divider output delayed by tau
    output logic [4:0] trim,
    output logic       hold,
    output logic       pre,
    output logic       cal,
    output logic       half,
    output logic       cmp_clk,
    output logic       ready,
    output logic       rail,
    output logic       lock
);

    typedef enum logic [1:0] {WAIT, SEARCH, SETTLING, DONE} state_t;

    localparam int QUIET_BITS = $clog2(QUIET);

    state_t                state;
    logic [7:0]            count;
    logic [2:0]            bit_index;
    logic [2:0]            phase;
    logic [QUIET_BITS-1:0] quiet;        // consecutive quiet cycles, held at QUIET - 1 in lock
    logic                  ref_toggle;
    logic                  ref_seen;     // ref_toggle at the last div_late edge
    logic                  lost;         // no reference edge between the last two div_late edges
    logic                  lock_rstn;
    logic                  quiet_full;

    // REFERENCE LOSS
    // With the reference stopped nothing on clk can act, so the loss is found on div_late and
    // clears lock and the quiet count asynchronously. lost comes straight from a flop, so the
    // clear cannot glitch.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= ~ref_toggle;
    end

    always_ff @(posedge div_late or negedge rstn) begin
        if (!rstn) begin
            ref_seen <= 1'b0;
            lost     <= 1'b0;
        end else begin
            ref_seen <= ref_toggle;
            lost     <= ref_toggle == ref_seen;
        end
    end

    assign lock_rstn = rstn & ~lost;

    // LOCK
    assign quiet_full = quiet == QUIET_BITS'(QUIET - 1);

    always_ff @(negedge clk or negedge lock_rstn) begin
        if (!lock_rstn) begin
            quiet <= '0;
            lock  <= 1'b0;
        end else if (slip) begin
            quiet <= '0;
            lock  <= 1'b0;
        end else if (quiet_full) begin
            lock <= 1'b1;
        end else begin
            quiet <= quiet + 1'b1;
        end
    end

    // SEQUENCER
    // Every output but cmp_clk changes on the falling edge, half a cycle away
    // from the phase detector's pulses, so hold never cuts a pump pulse.
    always_ff @(negedge clk or negedge rstn) begin
        if (!rstn) begin
            state     <= WAIT;
            count     <= '0;
            bit_index <= 3'd4;
            phase     <= '0;
            trim      <= 5'd16;
            hold      <= 1'b0;
            pre       <= 1'b0;
            cal       <= 1'b0;
            half      <= 1'b0;
            ready     <= 1'b0;
            rail      <= 1'b0;
        end else begin
            case (state)
                // The search starts on the edge that raises lock, or at the time-out
                WAIT: begin
                    if ((quiet_full && !slip) || count == 8'(LOCK_WAIT - 1)) begin
                        state     <= SEARCH;
                        count     <= '0;
                        hold      <= 1'b1;
                        pre       <= 1'b1;
                        trim      <= 5'b10000;
                        bit_index <= 3'd4;
                        phase     <= '0;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                // One bit takes six cycles: precharge, four of window, one to decide
                SEARCH: begin
                    phase <= phase + 3'd1;
                    case (phase)
                        3'd0: begin
                            pre  <= 1'b0;
                            cal  <= 1'b1;
                            half <= 1'b1;
                        end
                        3'd4: begin
                            cal  <= 1'b0;
                            half <= 1'b0;
                        end
                        3'd5: begin
                            phase <= '0;
                            if (cmp)
                                trim[bit_index] <= 1'b0;
                            if (bit_index == 3'd0) begin
                                state <= SETTLING;
                                hold  <= 1'b0;
                            end else begin
                                bit_index             <= bit_index - 3'd1;
                                trim[bit_index - 3'd1] <= 1'b1;
                                pre                   <= 1'b1;
                            end
                        end
                        default: ;
                    endcase
                end

                SETTLING: begin
                    if (count == 8'(SETTLE - 1)) begin
                        state <= DONE;
                        ready <= 1'b1;
                        rail  <= (trim == 5'd0) || (trim == 5'd31);
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                default: ;
            endcase
        end
    end

    // COMPARATOR CLOCK
    // Rises half a cycle after cal falls and stays high over the falling edge
    // that reads cmp, so the comparator never regenerates while the legs switch.
    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn)
            cmp_clk <= 1'b0;
        else
            cmp_clk <= (state == SEARCH) && (phase == 3'd5);
    end

endmodule
