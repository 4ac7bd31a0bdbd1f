/* Preloaded into ngspice (LD_PRELOAD), this wraps the eval of compiled OSDI models and reports
   each evaluation after PROBE_T whose terminal voltages leave PROBE_LO..PROBE_HI or whose
   outputs are not finite, with the attempt's time and the instance name. It changes no result.
   PROBE_OSDI lists the .osdi files, separated by ':', exactly as ngspice loads them. */
#define _GNU_SOURCE
#include <dlfcn.h>
#include <errno.h>
#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>
#include <sys/mman.h>
#include <unistd.h>

/* the leading fields of OSDI 0.3 and 0.4, up to eval */
typedef struct { char **names; double *vals; char **names_str; char **vals_str; } SimParas;
typedef struct {
  SimParas paras;
  double abstime;
  double *prev_solve;
  double *prev_state;
  double *next_state;
  uint32_t flags;
} SimInfo;
typedef struct {
  char *name, *units, *residual_units;
  uint32_t resist_residual_off, react_residual_off, resist_limit_rhs_off, react_limit_rhs_off;
  _Bool is_flow;
} Node;
typedef struct {
  char *name;
  uint32_t num_nodes, num_terminals;
  Node *nodes;
  uint32_t num_jacobian_entries;
  void *jacobian_entries;
  uint32_t num_collapsible;
  void *collapsible;
  uint32_t collapsed_offset;
  void *noise_sources;
  uint32_t num_noise_src, num_params, num_instance_params, num_opvars;
  void *param_opvar;
  uint32_t node_mapping_offset, jacobian_ptr_resist_offset, num_states, state_idx_off;
  uint32_t bound_step_offset, instance_size, model_size;
  void *access, *setup_model, *setup_instance;
  uint32_t (*eval)(void *handle, void *inst, void *model, SimInfo *info);
} Descriptor;
typedef struct { uint32_t kind; char *name; } Handle;

#define ANALYSIS_TRAN 8192
#define MODELS 4

static Descriptor *models[MODELS];
static uint32_t (*model_eval[MODELS])(void *, void *, void *, SimInfo *);
static double start_time = 0, high = 1e99, low = -1e99;
static const char *name_filter;
static long reports, max_reports = 100000;
static double last_time = -1;

static double terminal(Descriptor *model, void *inst, SimInfo *info, uint32_t i)
{
  uint32_t *map = (uint32_t *)((char *)inst + model->node_mapping_offset);
  return map[i] == UINT32_MAX ? 0.0 : info->prev_solve[map[i]];
}

static int finite_outputs(Descriptor *model, void *inst)
{
  for (uint32_t i = 0; i < model->num_nodes; i++) {
    uint32_t offsets[2] = {model->nodes[i].resist_residual_off, model->nodes[i].react_residual_off};
    for (int k = 0; k < 2; k++)
      if (offsets[k] != UINT32_MAX && !isfinite(*(double *)((char *)inst + offsets[k])))
        return 0;
  }
  return 1;
}

static void check(int m, void *handle, void *inst, SimInfo *info)
{
  const char *name = ((Handle *)handle)->name;
  if (!(info->flags & ANALYSIS_TRAN) || info->abstime < start_time || reports >= max_reports)
    return;
  if (name_filter && !strstr(name, name_filter))
    return;
  if (info->abstime != last_time) {
    fprintf(stderr, "probe attempt t=%.12e\n", info->abstime);
    last_time = info->abstime;
  }

  Descriptor *model = models[m];
  const char *worst_node = NULL;
  double worst = 0;
  for (uint32_t i = 0; i < model->num_terminals; i++) {
    double v = terminal(model, inst, info, i);
    if (!isfinite(v) || v > high || v < low) {
      if (!worst_node || !isfinite(v) || fabs(v) > fabs(worst)) {
        worst = v;
        worst_node = model->nodes[i].name;
      }
    }
  }
  int finite = finite_outputs(model, inst);
  if (worst_node || !finite) {
    fprintf(stderr, "probe %s t=%.12e dev=%s %s=%.6g\n", finite ? "outside" : "nonfinite", info->abstime, name,
            worst_node ? worst_node : "-", worst);
    reports++;
  }
}

#define WRAP(m)                                                                   \
  static uint32_t wrap##m(void *handle, void *inst, void *model, SimInfo *info) { \
    uint32_t flags = model_eval[m](handle, inst, model, info);                    \
    check(m, handle, inst, info);                                                 \
    return flags;                                                                 \
  }
WRAP(0) WRAP(1) WRAP(2) WRAP(3)
static uint32_t (*wraps[MODELS])(void *, void *, void *, SimInfo *) = {wrap0, wrap1, wrap2, wrap3};

static double number(const char *variable, double fallback)
{
  const char *text = getenv(variable);
  if (!text)
    return fallback;
  char *end;
  double value = strtod(text, &end);
  if (end == text || *end) {
    fprintf(stderr, "probe: %s=%s is not a number\n", variable, text);
    exit(2);
  }
  return value;
}

__attribute__((constructor)) static void load(void)
{
  /* a wrapper such as timeout inherits LD_PRELOAD too, and has no libm for the models */
  if (strcmp(program_invocation_short_name, "ngspice"))
    return;
  const char *files = getenv("PROBE_OSDI");
  if (!files || !*files) {
    fprintf(stderr, "probe: PROBE_OSDI names no model\n");
    exit(2);
  }
  start_time = number("PROBE_T", 0);
  high = number("PROBE_HI", 1e99);
  low = number("PROBE_LO", -1e99);
  max_reports = (long)number("PROBE_MAX", 100000);
  name_filter = getenv("PROBE_NAME");

  char *list = strdup(files), *rest = NULL;
  int count = 0;
  for (char *file = strtok_r(list, ":", &rest); file; file = strtok_r(NULL, ":", &rest)) {
    /* RTLD_LOCAL, because the models export functions of the same names */
    void *library = dlopen(file, RTLD_NOW | RTLD_LOCAL);
    uint32_t *major = library ? dlsym(library, "OSDI_VERSION_MAJOR") : NULL;
    uint32_t *minor = library ? dlsym(library, "OSDI_VERSION_MINOR") : NULL;
    uint32_t *number_of = library ? dlsym(library, "OSDI_NUM_DESCRIPTORS") : NULL;
    Descriptor *descriptor = library ? dlsym(library, "OSDI_DESCRIPTORS") : NULL;
    if (!descriptor || !major || !minor || !number_of || *major != 0 || *minor < 3 || *minor > 4 || *number_of != 1 ||
        count == MODELS) {
      fprintf(stderr, "probe: cannot wrap %s\n", file);
      exit(2);
    }
    long page = sysconf(_SC_PAGESIZE);
    uintptr_t first = (uintptr_t)&descriptor->eval & ~(uintptr_t)(page - 1);
    if (mprotect((void *)first, 2 * page, PROT_READ | PROT_WRITE)) {
      fprintf(stderr, "probe: cannot patch %s\n", file);
      exit(2);
    }
    models[count] = descriptor;
    model_eval[count] = descriptor->eval;
    descriptor->eval = wraps[count];
    fprintf(stderr, "probe: wrapping %s of %s\n", descriptor->name, file);
    count++;
  }
  free(list);
}
