"""Lock on transistors"""

import argparse
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import log  # noqa: E402

sys.path.insert(0, str(lane.ROOT / "model"))
import run_model  # noqa: E402

START_OFFSET = 16
RUN_WORDS = 128
SETTLE_WORDS = 16
SETTLE_CODES = 3.0
AFTER_BITS = 254
WORD_TIME = 32 * lane.UI
MODEL_SEED = 301
MODEL_TRACE = "model_lock_trace.txt"
VECTORS = ["v(c4)"] + [f"v({line})" for line in lane.LINES]


def unwrap_walk(codes):
    """A code sequence of a circular interpolator with its wraps taken out, step by step."""
    codes = np.asarray(codes, dtype=float)
    if codes.size == 0:
        return codes
    steps = measure.unwrap_codes(np.diff(codes), 0.0)
    return codes[0] + np.concatenate([[0.0], np.cumsum(steps)])


def settle_index(clean, edge, elapsed, ppm=lane.DATA_PPM, words=SETTLE_WORDS, span=SETTLE_CODES):
    """Index of the first word from which the loop has settled, or None.

    A word starts a settled stretch when it and the next words - 1 are clean
    (the PRBS7 checker locked and no bit wrong) and the edge code, referred
    to the data's phase by the time elapsed at ppm, spans at most span codes
    over them, so that the codes no longer walk but only dither.
    """
    clean = np.asarray(clean, dtype=bool)
    elapsed = np.asarray(elapsed, dtype=float)
    edge = unwrap_walk(edge)
    if not clean.shape == edge.shape == elapsed.shape:
        raise measure.MeasureError("settle rule needs flags, codes and times of equal length")
    referred = edge + elapsed * ppm * 1e-6 / lane.CODE_STEP
    for index in range(clean.size - words + 1):
        stretch = slice(index, index + words)
        if np.all(clean[stretch]) and np.ptp(referred[stretch]) <= span:
            return index
    return None


def early_share(early, late):
    """Share of the edge samples that took the bit before their crossing."""
    votes = float(np.sum(early) + np.sum(late))
    if votes <= 0:
        raise measure.MeasureError("no edge sample voted")
    return float(np.sum(early)) / votes


def received_stream(table, vdd):
    """Data bits in both pair orders."""
    streams = lane.slicer_streams(table, vdd, ("d0", "d1"))
    return {order: measure.interleave(streams[order[0]], streams[order[1]]) for order in (("d0", "d1"), ("d1", "d0"))}


def errors_after(sent, streams, first_bit, bits):
    """Least errors over the pair orders in bits sent from first_bit on, with their latency."""
    results = [measure.align(sent, received, first_bit, bits) for received in streams.values()]
    return min(results, key=lambda result: result[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--wire", type=float, default=1)
    parser.add_argument("--dir", default=str(lane.ROOT / "build" / "lock"))
    parser.add_argument("--words", type=int, default=RUN_WORDS, help="word clocks of data sent")
    parser.add_argument("--evaluate", action="store_true",
                        help="judge the transient already in the run folder instead of running it")
    args = parser.parse_args()
    started = clock.time()

    # run folder, corner and mismatch
    work = spicerun.prepare(Path(args.dir), args.corner, args.wire).resolve()
    header = (work / "header.spice").read_text()
    vdd = float([line for line in header.splitlines() if line.startswith(".param vdd=")][0].split("=")[1])
    mismatch = lane.draw_mismatch()
    log(f"run folder {work}, corner {args.corner}, wire {args.wire:g}, mismatch seed {lane.MISMATCH_SEED}")

    # characterisation and the logic trained on the model
    found = lane.characterisation(work, mismatch, vdd, label=f"corner {args.corner}, wire {args.wire:g} by bench/lock.py")
    trained = lane.train_model(work, found["params"])
    codes = lane.trained_codes(found, trained)
    edge = (codes["edge"] + START_OFFSET) % 64
    start = dict(codes, edge=edge, data=(edge - 16 + codes["data_offset"]) % 64)
    log(f"trained codes {codes['data']} and {codes['edge']}, start codes {start['data']} and {start['edge']}")
    print(f"code_data_trained = {codes['data']}")
    print(f"code_edge_trained = {codes['edge']}")
    print(f"code_data_start = {start['data']}")
    print(f"code_edge_start = {start['edge']}")

    # the model from the same start and frequency offset
    try:
        executable = run_model.model_executable(work)
        model, model_trace = run_model.lock_trace(executable, work, found["params"], trained, edge, lane.DATA_PPM,
                                                  MODEL_TRACE, MODEL_SEED)
    except run_model.ModelError as error:
        raise measure.MeasureError(f"model lock run failed: {error}") from error
    model_index = settle_index(model_trace["errors"] == 0, model_trace["code_e"], (model_trace["word"] - 1) * WORD_TIME)
    print(f"model_settle_words = {-1 if model_index is None else int(model_trace['word'][model_index])}")
    if model_index is not None:
        print(f"model_early_share_after_settle = "
              f"{early_share(model_trace['early'][model_index:], model_trace['late'][model_index:]):.3f}")
    print(f"model_lock_words = {model['lock_words']:g}")
    print(f"model_errors_after_lock = {model['errors']:g}")
    print(f"model_bits_after_lock = {model['bits']:g}")

    # transistors, or the transient of an earlier run in the same folder
    compare = args.words * 32 - lane.SETTLE_BITS - lane.TAIL_BITS
    if args.evaluate:
        sent = measure.prbs7(lane.SETTLE_BITS + compare + lane.TAIL_BITS, seed=lane.PRBS_SEED)
        table = lane.read_table(work / "lane.dat", ["time"] + VECTORS)
        trace = lane.read_trace(work / lane.TRACE_NAME)
        log(f"transient of the earlier run in {work} evaluated again")
    else:
        sent, table, _, effort, trace = lane.run_lane(work, start, mismatch, vdd, lane.logic_process(header),
                                                      compare_bits=compare, vectors=VECTORS)
        print(f"lane_timepoints = {effort['timepoints']}")
        print(f"lane_iterations = {effort['iterations']}")
        print(f"lane_step_ps = {effort['step_ps']:.3g}")
    time = trace["time_ps"] * 1e-12
    index = settle_index((trace["lock"] == 1) & (trace["errors"] == 0), trace["code_e"], time - lane.DATA_START)
    print(f"words_traced = {trace['word'].size}")
    if index is None:
        print(f"settle_words = -1")
        raise measure.MeasureError(f"the loop did not settle within {trace['word'].size} word clocks")
    settled = time[index]
    print(f"settle_words = {int(trace['word'][index])}")
    print(f"settle_time_ns = {settled * 1e9:.3f}")

    # errors in every bit that reaches the slicers after the loop settled
    first_bit = int(np.ceil((settled - lane.DATA_START - codes["frontend_delay"]) / lane.DATA_UI))
    bits = len(sent) - lane.TAIL_BITS - first_bit
    if bits < AFTER_BITS:
        raise measure.MeasureError(f"only {bits} bits after the loop settled, {AFTER_BITS} asked")
    errors, checked, latency = errors_after(sent, received_stream(table, vdd), first_bit, bits)
    codes_after = unwrap_walk(trace["code_e"][index:])
    print(f"errors_after_settle = {errors}")
    print(f"bits_after_settle = {checked}")
    print(f"latency_bits = {latency}")
    print(f"code_edge_after_low = {codes_after.min() % 64:g}")
    print(f"code_edge_after_high = {codes_after.max() % 64:g}")
    print(f"early_share_after_settle = {early_share(trace['early'][index:], trace['late'][index:]):.3f}")
    print(f"lock_seconds = {clock.time() - started:.1f}")
    print(f"lock_cpu_s = {lane.child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimError, measure.MeasureError) as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
