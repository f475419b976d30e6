# ==============================================================================
# registers.py  Register port access and names
# ==============================================================================

from cocotb.triggers import FallingEdge, RisingEdge

CONTROL        = 0x00
STATUS         = 0x01
FLAGS          = 0x02
DCC_CODE       = 0x03
COMMON_CODE    = 0x04
TRACK_CODE     = 0x05
CODES_PER_UI   = 0x06
DUTY_ESTIMATE  = 0x07
LANE_FAILED    = 0x08
LANE_GAIN      = 0x09
TRIM_FAILED    = 0x0A
LANE_CODE      = 0x10
EYE_WIDTH      = 0x20
ERROR_COUNT    = 0x30
BIT_SLIP       = 0x40
LANE_TRIM      = 0x50

TRAIN          = 1 << 0
LOOPS_HOLD     = 1 << 2

LINK_UP        = 1 << 0
BUSY           = 1 << 1
DCC_LIMIT      = 1 << 8
TRACK_LIMIT    = 1 << 9

CODES_MASK     = 0xFFF      # codes per UI, Q4
FROM_SCAN      = 1 << 15    # codes per UI taken from the lane scan
GAIN_SCALE     = 1536       # lane_gain, common codes per lane code

# training states in status bits 7:4
STATE_IDLE       = 0
STATE_DCC_SEARCH = 1
STATE_LANE_TRIM  = 3
STATE_TRACK_SCAN = 4
STATE_TRACK_LOCK = 5
STATE_LANE_SCAN  = 6
STATE_ALIGN_WORD = 7

FLAG_NAMES = ["dcc_range", "sampler_invalid", "track_fail", "lane_fail", "align_fail", "timeout"]


def state_of(status):
    return (status >> 4) & 0xF


def flag_set(flags):
    return {name for bit, name in enumerate(FLAG_NAMES) if flags >> bit & 1}


class RegisterPort:
    """Reads and writes on the clk_word register port, one at a time."""

    def __init__(self, dut):
        self.dut = dut

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk_word)
        await FallingEdge(dut.clk_word)
        return int(dut.reg_rdata.value)

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk_word)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.clk_word)
        dut.reg_write.value = 0
