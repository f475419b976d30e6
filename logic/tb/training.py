# ==============================================================================
# training.py  Model start and training sequence on the harness
# ==============================================================================

import cocotb
from cocotb.triggers import RisingEdge, Timer

import registers as reg
from link_model import LinkModel
from runner import ESTIMATE_LOG2

SAMPLE_PS        = 1e6 / 113.7
WINDOW_US        = (1 << ESTIMATE_LOG2) * SAMPLE_PS * 1e-6
POLL_US          = min(20.0, max(2.0, WINDOW_US / 4))
TRAINING_POLLS   = int((60 * WINDOW_US + 4000) / POLL_US)

# Model, register port and coroutines shared by the cases of one simulation
bench = {}


# ------------------------------------------------------------------------------
# Start and training
# ------------------------------------------------------------------------------

async def start(dut, corner, **stimulus):
    """Model on the harness with the given corner and stimulus, logic reset."""
    for task in bench.pop("tasks", []):
        task.cancel()
    model = bench.get("model")
    if model is None:
        model = LinkModel(dut, corner)
        for name, value in stimulus.items():
            setattr(model, name, value)
        model.configure()
        bench["model"] = model
    else:
        model.reset_stimulus(corner)
        for name, value in stimulus.items():
            setattr(model, name, value)
        model.write_lane_setup()
    resume(model)
    bench["port"] = reg.RegisterPort(dut)

    dut.rst_n.value = 0
    await Timer(100, "ns")
    dut.rst_n.value = 1
    for _ in range(8):
        await RisingEdge(dut.clk_word)
    model.start_values()
    model.refresh(model.now_ps())
    model.write_lanes(model.now_ps())
    return model, bench["port"]


def resume(model=None):
    """Restart the model's coroutines, which end with each case."""
    model = model or bench["model"]
    for task in bench.pop("tasks", []):
        task.cancel()
    bench["tasks"] = [cocotb.start_soon(model.feed()), cocotb.start_soon(model.watch())]
    return model, bench.get("port")


async def run_training(dut, model, port, trace=None, until_state=None):
    """Start training and poll until link_up, a stop or the given state."""
    await port.write(reg.CONTROL, reg.TRAIN)
    status = 0
    state = None
    bench["state_times"] = {}
    for _ in range(TRAINING_POLLS):
        await Timer(round(POLL_US * 1000), "ns")
        status = await port.read(reg.STATUS)
        if reg.state_of(status) != state:
            state = reg.state_of(status)
            bench["state_times"].setdefault(state, model.now_ps())
            dut._log.info(f"training state {state}, dcc_code {int(dut.dcc_code.value)}, "
                          f"common_code {int(dut.common_code.value)}, track_code {int(dut.track_code.value)}")
        if trace is not None:
            estimate = await port.read(reg.DUTY_ESTIMATE)
            trace.append((model.now_ps() * 1e-6, estimate / 655.36, int(dut.dcc_code.value),
                          int(dut.common_code.value), int(dut.track_code.value), reg.state_of(status)))
        if status & reg.LINK_UP or not status & reg.BUSY:
            break
        if until_state is not None and reg.state_of(status) >= until_state:
            break
    flags = await port.read(reg.FLAGS)
    return status, flags
