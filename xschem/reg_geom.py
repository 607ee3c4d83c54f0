# junction geometry per the kit's formulas (z1=0.34u, z2=0.38u)
import sys
def geom(w, ng):
    z1, z2 = 0.34, 0.38
    wf = w/ng
    if ng % 2 == 1:
        a = wf*(z1+(ng-1)/2*z2); p = 2*(wf*((ng-1)/2+1)+z1+(ng-1)/2*z2)
        return a, a, p, p
    asrc = wf*(2*z1+max(0,(ng-2)/2)*z2); adrn = wf*z2/2*ng
    ps = 2*(wf*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2); pd = (wf+z2)*ng
    return asrc, adrn, ps, pd
if __name__ == "__main__":
    w, ng = float(sys.argv[1]), int(sys.argv[2])
    a, d, ps, pd = geom(w, ng)
    print(f"as={a:.4g}p ad={d:.4g}p ps={ps:.4g}u pd={pd:.4g}u")
