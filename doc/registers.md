# Control logic registers

## 1. Register block

The registers sit on the APB port and run on pclk, which may lie anywhere from 10 to 100 MHz. Data is 8 bits wide, paddr[3:0] selects a register, and every access completes with no wait state because pready is tied high. Read data is loaded in the setup phase. Addresses that are not listed read 0 and ignore writes.

A part that is never written runs the whole automatic sequence, because enable resets to 1 and manual band to 0. The clk domain sends its status to pclk through a handshake, so a read returns a coherent snapshot that is a few pclk cycles old. ref_lost is the exception, since it is made in the pclk domain, and it also masks the lock bit at once.

## 2. Register map

The fields are listed in the following table.

| Address | Name      | Bits | Access        | Reset | Meaning |
|---------|-----------|------|---------------|-------|---------|
| 0x0     | CONTROL   | 0    | RW            | 1     | enable; when 0 the loop is held in step 1 with vctl preset and the detector in reset |
| 0x0     | CONTROL   | 1    | RW            | 0     | manual band; when 1 the band search is skipped and the manual code is used |
| 0x0     | CONTROL   | 4:2  | RW            | 000   | manual band code |
| 0x0     | CONTROL   | 7    | W, self-clear | 0     | restart; writing 1 restarts the sequence from step 1 and clears cal_fail (reads 0) |
| 0x1     | BAND      | 2:0  | RO            | 000   | band code in use |
| 0x1     | BAND      | 6:4  | RO            | 000   | sequencer step (0 wait, 1 band search, 2 preset, 3 acquire, 4 parked) |
| 0x2     | STATUS    | 0    | RO            | 0     | lock |
| 0x2     | STATUS    | 1    | RO            | 0     | cal_fail |
| 0x2     | STATUS    | 2    | RO            | 0     | ref_lost, the divided reference has held one level for 128 pclk cycles |
| 0x2     | STATUS    | 3    | RO            | 0     | rail_lo, vctl below the monitor's window |
| 0x2     | STATUS    | 4    | RO            | 0     | rail_hi, vctl above the monitor's window |
| 0x2     | STATUS    | 5    | RO            | 0     | over, the decode reads over 1.5 Tref or the line is dead |
| 0x2     | STATUS    | 6    | RO            | 0     | under, the decode reads under 0.75 Tref |
| 0x2     | STATUS    | 7    | RO            | 0     | override active (ovr) |
| 0x3     | WORD_LOW  | 7:0  | RO            | 0x00  | smp[8:1] of the last sampled word |
| 0x4     | WORD_HIGH | 0    | RO            | 0     | smp[9] of the last sampled word |

Bits not listed read 0. The manual band code is taken when the wait of step 1 ends, so a new code must be followed by a restart (for example 0x97 selects band 5 and restarts). With manual band set, a rail time-out sets cal_fail instead of stepping the band.
