import cocotb

from closed_loop import LoopBench


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], ratio=[12, 15, 18])
async def cold_start(dut, corner, ratio):
    bench = LoopBench(dut, corner=corner, ratio=ratio, seed=ratio)
    await bench.start()
    taken = await bench.lock_in(ratio)
    if taken is not None:
        since = bench.cycle
        await bench.cycles(200)
        bench.check(bench.held("lock", 1, since), "lock dropped in the 200 cycles after lock")
    dut._log.info("cold start %s N %d: lock after %s cycles", corner, ratio, taken)
    bench.finish()
