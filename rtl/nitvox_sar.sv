// Offset search for the Nitvox read-out: a 6-bit SAR on the comparator clock.
// RST_N low holds the code at 32; after it rises (through a two-flop synchroniser)
// the SAR strobes the comparator once per trial, reads DEC on the clock edge that
// ends each strobe, and steps the trial down by 16, 8, 4, 2 and 1 codes with holds of
// 6, 5, 4, 4 and 3 periods before each strobe so the filter settles. DONE then rises,
// which also moves the half-size DAC unit, and the strobe stays low from then on.
module nitvox_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DEC,     // 1 when OUTP was above OUTN at the last strobe
    output logic       STROBE,
    output logic [5:0] TRIM,
    output logic       DONE
);

  // reset synchroniser
  logic sync_first, run;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      sync_first <= 1'b0;
      run        <= 1'b0;
    end else begin
      sync_first <= 1'b1;
      run        <= sync_first;
    end
  end

  // search state
  logic [2:0] bit_index;
  logic [2:0] hold;

  // The hold count is loaded one short because the strobe itself is registered.
  function automatic logic [2:0] hold_before(input logic [2:0] index);
    case (index)
      3'd4:    return 3'd5;
      3'd3:    return 3'd4;
      3'd2:    return 3'd3;
      3'd1:    return 3'd3;
      default: return 3'd2;
    endcase
  endfunction

  always_ff @(posedge CLK or negedge run) begin
    if (!run) begin
      TRIM      <= 6'd32;
      bit_index <= 3'd5;
      hold      <= 3'd0;
      STROBE    <= 1'b0;
      DONE      <= 1'b0;
    end else if (STROBE) begin
      STROBE <= 1'b0;
      if (DEC) TRIM[bit_index] <= 1'b0;
      if (bit_index == 3'd0) begin
        DONE <= 1'b1;
      end else begin
        TRIM[bit_index - 3'd1] <= 1'b1;
        bit_index              <= bit_index - 3'd1;
        hold                   <= hold_before(bit_index - 3'd1);
      end
    end else if (!DONE) begin
      if (hold != 3'd0) hold <= hold - 3'd1;
      else STROBE <= 1'b1;
    end
  end

endmodule
