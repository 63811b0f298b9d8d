// Kradex logic package
package kradex_pkg;

  localparam int LANES = 8;
  localparam int WORD_UI = 16;

  // Single one in 16 UI, first in time
  localparam logic [15:0] MARKER = 16'h0001;

  // Lane d carries the pattern advanced by 17 d bits
  localparam int LANE_SKIP = 17;

  typedef enum logic [1:0] {
    SRC_IDLE,
    SRC_PRBS,
    SRC_MARKER,
    SRC_USER
  } tx_source_t;

  typedef enum logic [1:0] {
    RX_CHECK_SELF,
    RX_CHECK_LOCK,
    RX_FRAME_HUNT,
    RX_FRAME_CONFIRM
  } rx_kind_t;

  // Register addresses
  localparam logic [4:0] ADDR_MODE           = 5'h00;
  localparam logic [4:0] ADDR_CMD            = 5'h01;
  localparam logic [4:0] ADDR_DRIVE          = 5'h02;
  localparam logic [4:0] ADDR_DELAY          = 5'h03;
  localparam logic [4:0] ADDR_VREF           = 5'h04;
  localparam logic [4:0] ADDR_STATUS         = 5'h05;
  localparam logic [4:0] ADDR_ERRORS         = 5'h06;
  localparam logic [4:0] ADDR_TRAIN_CYCLES   = 5'h07;
  localparam logic [4:0] ADDR_DELAY_EDGES    = 5'h08;
  localparam logic [4:0] ADDR_VREF_EDGES     = 5'h09;
  localparam logic [4:0] ADDR_CHECK_WORDS    = 5'h0A;
  localparam logic [4:0] ADDR_CHECK_BITS     = 5'h0B;
  localparam logic [4:0] ADDR_TRACK_INTERVAL = 5'h0C;
  localparam logic [4:0] ADDR_FRAME          = 5'h0D;
  localparam logic [4:0] ADDR_TRACK_COUNT    = 5'h0E;

  // Reset codes
  localparam logic [6:0] DELAY_RESET = 7'd64;
  localparam logic [5:0] VREF_RESET  = 6'd32;
  localparam logic [1:0] DRIVE_RESET = 2'd2;

  // Sixteen bits of x^7 + x^6 + 1 or x^15 + x^14 + 1 after the last fifteen (tail, oldest in
  // bit 0), and the tail after them
  function automatic logic [30:0] prbs_word(input logic [14:0] tail, input logic long_poly);
    logic [30:0] stream;
    stream = {16'd0, tail};
    for (int i = 0; i < 16; i++)
      stream[15 + i] = long_poly ? stream[i] ^ stream[i + 1] : stream[i + 8] ^ stream[i + 9];
    return {stream[30:16], stream[30:15]};
  endfunction

  // Tail after skipping bits from the all-ones register
  function automatic logic [14:0] prbs_seed(input logic long_poly, input int skip);
    logic [14:0] tail;
    tail = '1;
    for (int i = 0; i < skip; i++)
      tail = {long_poly ? tail[0] ^ tail[1] : tail[8] ^ tail[9], tail[14:1]};
    return tail;
  endfunction

  function automatic logic [3:0] popcount8(input logic [7:0] bits);
    logic [3:0] count;
    count = '0;
    for (int i = 0; i < 8; i++)
      count = count + {3'd0, bits[i]};
    return count;
  endfunction

  function automatic logic [6:0] gray7(input logic [6:0] value);
    return value ^ (value >> 1);
  endfunction

endpackage
