# Delquar logic

## Training

| Failure | Meaning |
|---|---|
| 0 | none |
| 1 | no data line rose |

## Registers

Sixteen-bit registers.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x00 | control | 0 train, 1 idle, 2 adapt | 0x0004 | start, idle and adapt |

A word is one 125 MHz cycle.
